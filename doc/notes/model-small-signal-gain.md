# Loop gain near lock

## What failed

The model bench judged bandwidth and peaking with pump gains read from the pump deck at fb 150 ps late
and early. The charge table of the lock bench (`model-zero-error-charge.md`) showed that the charge per
cycle is about twice as steep near zero error: about 560 uA between -10 and +12 ps against 286 uA from
-144 to +164 ps at typ. The settling runs follow a model with that steep slope to within 5 %, so the loop
that the transistors form near lock has about twice the gain the model bench assumed.

The model bench now reads the gains at fb 20 ps late and early, with five cycles at each error. With
three, the integral pump's gains read the replica amplifier's trim drift (87 uA up against 10 uA down at
0.9 V at typ), and at slow its down gain came out below zero, so the model bench stopped there
(clean-clone CI run of bb0ef3b). `signoff sim` of the model bench at each corner on commit e9fe45b
(schematic, two workers, 6.9 to 11.9 minutes) read:

| figure | typ | slow | fast |
|---|---|---|---|
| ip_up, ip_dn at 0.9 V | 497.9, 397.4 uA | 414.4, 322.3 uA | 591.3, 480.2 uA |
| ii_up, ii_dn at 0.9 V | 55.2, 42.7 uA | 44.5, 33.4 uA | 66.0, 51.5 uA |
| bandwidth over the locking range | 7.61 to 9.39 MHz | 7.50 to 8.97 MHz | 6.13 to 9.81 MHz |
| peaking, most | 2.00 dB | 2.57 dB | 1.52 dB |
| jitter, an estimate from the ISF and .noise | 0.325 ps | 0.444 ps | 0.338 ps |
| cold start | 15.79 us | 15.79 us | 13.26 us |

With the +-150 ps gains the CI run of c92d1e0 read 4.75 to 6.07, 5.13 to 6.25 and 3.34 to 5.86 MHz, and
0.94, 1.23 and 1.33 dB. bandwidth and peaking are missed near lock at every corner, and they stand in
`signoff/pending`.

## Cause

Both gains near lock are about twice the 200 uA and 20 uA that the loop filter was sized for. The runs
of the charge table show the up current following its gate about 150 ps late, while the PFD's reset pulse
at zero error is 87 to 100 ps at typ. Near lock the up pulse is then shorter than the up current's delay,
so a small change of width turns a large part of the up current on or off, and the charge per cycle bends
steeply through zero. The down current's waveform near lock was not examined.

## Fix, not built

Either the pump's up drive must follow its gate within a fraction of the reset pulse, so that the charge
per cycle is linear through zero, or the loop must be sized for the gain near lock (less pump current or a
smaller resistor) with the acquisition checked at the large-error gain. Both change the pump and loop rows,
so they need the pump, lock and model benches at every corner.
