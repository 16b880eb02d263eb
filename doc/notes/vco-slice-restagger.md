# VCO: varactor slices restaggered for the K_v span

## What failed

Slice 1's well moved from vdd to vwell, beside slice 2, with the base bias referred to vdd and tail code 8.
Earlier runs of bench `vcogain` on that circuit read a K_v span of 2.097 at typ and 2.305 at slow against
the limit of 2, with reach_steps 2.72 at both; the bench was not rerun on it here. Hand runs of the bench's
tuning decks, one band per corner, read 1.967 at typ (band 7), 2.185 at slow (band 3) and 1.784 at fast
(band 12). Their K_v in MHz/V, each column the 0.1 V step that starts at the voltage given:

| corner | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | 1.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| typ, band 7 | 399 | 398 | 450 | 481 | 449 | 406 | 432 | 482 | 407 | 245 |
| slow, band 3 | 430 | 444 | 478 | 507 | 479 | 439 | 433 | 472 | 417 | 232 |
| fast, band 12 | 351 | 347 | 398 | 440 | 413 | 371 | 404 | 446 | 375 | 250 |

## Cause

We scaled each slice's fingers by 1.3 in turn and read the change in the same table.

- Slices 1 and 2, both on vwell, step between 1.1 and 1.3 V. The larger slice 1 added about 75 MHz/V
  there at typ, and 32 MHz/V between 1.3 and 1.4 V. Nothing else steps above 1.2 V, so the top step
  reads only the upper tail of their step, and it is the least K_v of every band at every corner.
- Slice 4 (tap3) peaks between 0.6 and 0.8 V, slice 3 (tap2) between 0.8 and 1.0 V and slice 5 (tap4)
  between 0.4 and 0.5 V.
- No slice can step higher. Small-signal C-V runs of the thin pMOS give the middle of the step at about
  0.4 V of gate below well for every length from 0.13 to 1 um, and narrower fingers step lower still.
  With the well at vwell, the step sits near 1.2 V.
- Slice 3 moved onto vwell lifted the top step to 301 MHz/V at typ, but the 1.1 to 1.2 V step rose to
  705 MHz/V (span 2.62). The L = 0.3 um slices step too sharply for the top.

## Fix

- Slices 1 and 2 keep L = 0.13 um, whose C-V has the longest tail toward zero gate-to-well, and get
  coupling caps of about 13 times their capacitance instead of 6. The well then swings with nearly the
  whole collector swing, which stretches their step up to 1.4 V. Twice the coupling area alone read a span
  of 1.843, 1.960 and 1.603 at typ, slow and fast in the one-band runs. Three times the area gained 1 to
  2 % more at typ and slow, lost 7 % at fast and cost another 30 MHz at the top of band 7 at typ.
- Slices 3 to 5 sit lower (taps at 0.785, 0.670 and 0.530 vwell, from 0.841, 0.719 and 0.547), so that
  slice 3's tail stays out of 1.1 to 1.3 V, where the top slices peak.
- Slices 4 and 5 have 10 fingers each instead of 13 and 12, which trims the 0.6 to 0.8 V peak and gives
  back most of the frequency that the larger coupling caps take. Slices 1 and 2 have 64 and 41 fingers
  instead of 67 and 42.
- tap1 still feeds no slice. The ladder keeps its 40 kohm.

The total capacitance stays close enough that the bank and the coil stay where they are. On the extracted
core the top of band 7 at typ moved from 16.166 to 16.104 GHz. About 35 MHz of that comes from the
plates and wiring of the larger caps, beyond what the same devices read on the previous extraction's
wiring. Coupling caps of 48 and 38 um a side left the vco bench's highest frequency at 16.391 GHz at slow,
125 C, so that variant was dropped.

## Final figures

Bench `vcogain` through `signoff sim` on the commit that carries this circuit, the extracted core from
`make extract`:

| corner | kv_span | K_v, MHz/V | reach_steps | port pole, MHz |
|---|---|---|---|---|
| typ | 1.887 | 274 to 517 | 2.57 | 110.2 |
| slow | 1.912 | 262 to 501 | 2.52 | 93.3 |
| fast | 1.770 | 269 to 476 | 2.96 | 131 |

- At slow the least K_v is band 5 between 1.3 and 1.4 V and the largest band 5 between 1.1 and 1.2 V.
  That ratio (1.91) belongs to the top slices' own step, so the span at slow has little room left with
  these slices. At typ the least is band 4 at the top of the window and the largest bands 9 and 10
  between 1.1 and 1.2 V. At fast the least is band 15 between 0.9 and 1.0 V, the dip that slice 3's lower
  tap leaves below the top slices' step.
- Bench `vco` through `signoff sim` at slow and fast, each at -40 and 125 C: the highest frequency is
  16.421 GHz at slow, 125 C (at least 16.4), the lowest 15.488 GHz at fast, -40 C (at most 15.6), and
  the smallest overlap 32.8 MHz at fast, 125 C. The vco bench was not run at typ, nor on the previous
  commit.
- `signoff run` of the core's own configuration passes DRC, LVS, the extraction and its rows. The centre
  band reads 15.833 to 15.983 GHz at vc 0.9 V over the three corners.
- The pushing row still misses at every corner: 0.154 at typ, 0.283 at slow and 0.170 at fast (earlier
  runs before this change read 0.240 at typ and 0.335 at slow). At fast the phase-noise optimum reads
  code 6 against the table's 4, so the table-code row misses by one code. An earlier run at fast before
  this change read the same code 6, and the curve lies within 0.1 dB from code 4 to 7 in both.

## Left open

- The n-well junction estimates in the VCO's wrapper netlist are still written for 67, 42, 13 and 12
  fingers. At 0.8 fF a finger slices 1, 2, 4 and 5 would now take 51, 33, 8 and 8 fF. Every run here used
  the estimates as they stand.
- The reach at slow (2.52) and the top of the band plan at slow, 125 C (21 MHz over 16.4 GHz) have
  little margin. More reach costs either the span (fingers in slices 4 and 5) or the top of the band plan
  (fingers in slices 1 and 2).
- A span well under 1.9 at slow needs a wider top step than these slices give, for example a well
  reference above vwell for the top slices, which the 1.71 V supply does not leave room for.
