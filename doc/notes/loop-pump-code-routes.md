# Loop: peaking at fast after the route estimates

## What failed

With the VCO's route estimates in every deck and the coil at 0.381 nH, the model bench at fast read
1.54 dB of peaking against the 1.5 dB limit, and the bandwidth fell from 2.79 to 2.59 MHz. Both figures are
at band 15, vc 1.05 V, where local K_v is lowest (217 MHz/V, against 235 MHz/V before the routes). The run
was `signoff sim ... model --corner fast` on the tree of b5ac024 with the pumps at code 2, extracted core.

## Cause

The routes add about 10 fF a side on the tank and 15 fF a side on the collectors, all fixed capacitance, so
K_v falls everywhere by a few percent. At the bottom of the locking range at fast, the loop's crossover then
sits closer to the filter's zero and the phase margin drops. Nothing in the pump or the filter changed.

## Fix

The logic's reset pump code is now 3 (250 uA and 25 uA nominal, against 200 uA and 20 uA at code 2). This
scales both pumps by the same ratio, so the loop's shape follows as if K_v were about 20 % higher. The
filter and the zero (lf_zero) are unchanged. The pump bench now takes the code from the RTL, as the loop
benches already did, instead of a fixed code 2.

| run, fast unless named | pump gain near lock at 0.9 V (up, proportional / integral) | bandwidth | peaking |
|---|---|---|---|
| model, code 2 | 591 / 66 uA | 2.59 to 5.43 MHz | 1.54 dB |
| model, code 3 | 701 / 77 uA | 3.03 to 6.43 MHz | 1.37 dB |

At slow the pump bench at code 3 read a static phase error of 11.96 ps (7.33 ps at code 2 in the CI run of
419aafb), a spur of -59.99 dBc, pulses of 129.7 and 133.2 ps and a quiet current of 13.7 nA, all met
(schematic pump, K_v of the extracted core). The bandwidth at fast has 1 % of margin. It is the same point
that the per-band pump code, or the loop sized at the codes that the calibration keeps, is meant to fix.
