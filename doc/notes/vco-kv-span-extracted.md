# VCO: K_v span on the extracted core

What failed: after the band plan was moved for the drawn core (`layout-band-plan-extracted.md`), bench
`vcogain` at tail code 5 read a K_v span of 1.707 at typ, 2.196 at slow and 2.485 at fast against the row's
2. At slow, K_v fell to 265 MHz/V between 1.3 and 1.4 V, past slice 1's step, whose well on vdd sits lowest
there; at fast it fell to about 200 MHz/V between 1.1 and 1.3 V, between slice 2's step and slice 1's, which
sits highest there. The highest K_v, about 580 MHz/V at slow, came from slice 4 between 0.6 and 0.8 V.

Cause: the slices were staggered on the schematic with the kit's default pre_layout and tail code 8, whose
larger swing and extra fixed collector load smeared each slice's step. On the extracted core the steps are
sharper, so the gaps between them show.

Attempts, each `signoff sim` of bench `vcogain` on the working tree:

1. Tail code 6 instead of 5 at slow: span 2.21, no better. The swing does not smooth the steps enough.
2. Slice 2's well on vwell itself instead of the ladder's first tap (its step about 0.13 V higher), and
   slice 4 at 13 fingers instead of 16: span 1.901, 1.566 and 2.06 at typ, slow and fast; the gap moved to
   0.9 to 1.1 V, where slice 3 (6 fingers) is too small, and the reach at typ fell to 2.49.
3. As 2, with slice 3 at 10 fingers and its coupling cap scaled with it: span 1.744, 1.468 and 1.926,
   reach 2.71, 2.78 and 2.90. Kept.

The ladder's first tap now feeds no slice; it stays, with its decoupling, as the divider's upper step.
