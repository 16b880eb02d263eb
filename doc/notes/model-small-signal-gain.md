# Loop gain near lock

## What failed

The model bench judged bandwidth and peaking with pump gains read from the pump deck at fb 150 ps late
and early. The charge table of the lock bench (`model-zero-error-charge.md`) showed that the charge per
cycle is about twice as steep near zero error: about 560 uA between -10 and +12 ps against 286 uA from
-144 to +164 ps at typ. The settling runs follow a model with that steep slope to within 5 %, so the loop
that the transistors form near lock has about twice the gain the model bench assumed.

The model bench now reads the gains at fb 20 ps late and early. `signoff sim` of the model bench at typ on
commit 829dade (schematic, two workers, 7.2 minutes) read:

| figure at typ | +-150 ps gains (CI run of c92d1e0) | +-20 ps gains |
|---|---|---|
| ip_up, ip_dn at 0.9 V | 279, 228 uA (lock bench, pump deck) | 499.0, 384.7 uA |
| ii_up, ii_dn at 0.9 V | | 87.2, 9.8 uA |
| bandwidth over the locking range | 4.75 to 6.07 MHz | 7.57 to 9.32 MHz |
| peaking, most | 0.94 dB | 1.97 dB (band 10, vc 0.775 V) |
| jitter, an estimate from the ISF and .noise | 0.560 ps | 0.329 ps |
| cold start | 15.79 us | 15.79 us |

bandwidth and peaking are missed near lock, and they stand in `signoff/pending`.

## Cause

The up current follows its gate about 150 ps late, while the PFD's reset pulse at zero error is 87 to
100 ps at typ. Near lock the up pulse is shorter than the up current's delay, so a small change of width
turns a large part of the up current on or off, and the charge per cycle bends steeply through zero. The
loop filter was sized for 200 uA and 20 uA of rectangular pulses. The integral pump shows the same bend more
strongly (87 uA up against 10 uA down at 0.9 V over +-20 ps).

## Fix, not built

Either the pump's up drive must follow its gate within a fraction of the reset pulse, so that the charge
per cycle is linear through zero, or the loop must be sized for the gain near lock (less pump current or a
smaller resistor) with the acquisition checked at the large-error gain. Both change the pump and loop rows,
so they need the pump, lock and model benches at every corner.
