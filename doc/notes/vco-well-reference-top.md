# vco varactor wells on a fixed reference

The varactor wells sat on a 20 kohm ladder from vdd, so the VCO moved with the supply almost as it moved
with vc (-464 MHz/V at typ, 0.85 of K_v). We moved the whole ladder onto vwell, a 1.65 V output of the
bias block (a bandgap current into rppd, filtered and buffered with a gain of 3), with the taps at the
levels that the slow corner had on vdd. 1.65 V is about the highest level the buffer holds at 1.71 V.

- Pushing fell to +16 MHz/V at typ, band 7, vc 0.9 V (0.027 of K_v), bench `vcogain` by hand with two
  workers.
- The top of the window lost its gain. Slice 1 steps near its well less 0.5 V, so with its well at
  1.65 V its step moved from about 1.3 V to 1.15 V. At typ, band 7, the steps from 0.4 to 1.4 V read
  487, 533, 614, 570, 568, 623, 678, 712, 553 and 310 MHz/V, and over the locking range K_v ran from
  286 to 719 MHz/V, a span of 2.51 against the limit of 2.
- A slice 1 of L = 0.3 um (35 fingers a side) for a wider step did not help. At slow the span became
  3.42 (356 to 1216 MHz/V), with the top step still at 362 MHz/V.

The cause is the one recorded for the top slice's oxide stress: a slice that steps at the top of the
window needs its well about 0.5 V above the top, near 1.8 V, and no reference reaches that at 1.71 V.

We kept slice 1's well on vdd and put slices 2 to 5 on a ladder from vwell at the levels they had on vdd
at typ. The pushing now depends on where vc sits in the window: below about 1 V slice 1 is deep in
inversion and hardly moves with its well, and near the top of the window it carries most of K_v.

- Before the base-bias floor moved up, bench `vcogain` by hand read at typ, band 7: +6, -22 and
  -432 MHz/V at vc 0.4, 0.9 and 1.4 V (0.77 of K_v at 1.4 V), with the span 1.30 at typ and 1.86 at
  fast.
- With the final circuit (floor at 1.14 V) the bench read +18, +18 and -80 MHz/V at typ (0.145 of K_v),
  +94, +140 and +128 MHz/V at slow (0.283) and +4, 0 and -16 MHz/V at fast (0.039). At slow the pushing
  is positive over the whole window, so it does not come from slice 1. The collectors sit at vdd, and
  with vdd at 1.71 V and vbase near 1.4 V the collector-base junction is near forward bias, so its
  capacitance follows vdd. The higher base bias also moves this path at typ, where it now partly
  cancels slice 1's.

Left to try: a base bias referred to vdd (vdd less a coded drop), which holds the collector-base bias
when vdd moves, and a slice 1 of the kit's thick-oxide varicap with its gate on the collector side and
its well at vctrl, whose step lies near its gate bias and needs no level above the supply.
