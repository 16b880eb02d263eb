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

## What the pump does near lock

A run of the pump deck by hand at typ (pfd and cp with vc and vi held at 0.9 V, four cycles at each of 13
errors from -150 to +150 ps) shows the cause. The down switch's gate rises to 0.85 V within about 30 ps of
dn. The up switch's gate falls from 1.68 V with a time constant of about 50 ps, through the 1 kohm load and
the drain of the 40 um thick-oxide cascode, and at zero error it reaches only 0.93 V before the pulse ends.
The up cascode's source then has to charge before current reaches vc. A pulse a few ps wider therefore
turns much more of the up current on, and the charge per cycle rises by about 500 uA per unit of error
between -5 and +20 ps, against about 200 uA beyond +-80 ps.

The pulse must stay 100 to 150 ps wide at slow, so a longer reset could not cover the up switch's delay.
By hand estimates, neither of which was simulated, a faster up drive needs either a lower load with more
tail current, about 1.8 mW against the 2.6 mW left under the power row at typ, or a smaller cascode, whose
larger drop leaves the drive's pair too little headroom at slow.

## Fix

We sized the loop for the gain near lock. The zero of the filter lies far below the bandwidth, so R sets
the bandwidth and R with C1 sets the damping, while the integral pump hardly moves either. A sweep of the
closed form over the locking range, with the pump gains of the model bench runs at +-20 ps and 0.9 or 1.1
times them, chose R 3.6 kohm (from 6 kohm) and C1 120 pF (from 80 pF). The vi preset switches grew from 4
to 24 um so that C1 still presets within the logic's 3 us at slow (`doc/blocks/lf.md`).

`signoff sim` of the model bench on commit 069c1a4 (schematic, closed form) then read:

| figure | typ | slow | fast |
|---|---|---|---|
| bandwidth over the locking range | 4.89 to 6.60 MHz | 5.15 to 6.69 MHz | 3.59 to 6.50 MHz |
| peaking, most | 0.85 dB | 0.71 dB | 1.23 dB |
| jitter, an estimate from the ISF and .noise | 0.489 ps | 0.668 ps | 0.516 ps |
| cold start | 15.79 us | 15.79 us | 13.26 us |

The jitter estimate rose from 0.325, 0.444 and 0.338 ps, because the narrower loop passes more of the bias
block's low-frequency noise (then `noise-bias-core` in `signoff/pending`, now the row `jitter_bias`). The lock bench at typ on the same
commit stayed locked: settling residual 5.83 ps, model agreement 3.5 %, and the frequency-step run now
settles without overshoot.

Away from lock the loop runs at about half the gain it was sized for, so it acquires more slowly and is
overdamped there. A pump whose charge per cycle is linear through zero would remove the difference, and
the loop would then need its former R and C1 again.
