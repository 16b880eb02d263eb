# divq and lanebuf: quadrature error under mismatch at the slow corner

## What failed

The quad row (20 mismatch samples at slow) was met on one draw of samples only. With the clock buffer's 3 mA
tail and the two-stage lane buffers, signoff's draw (seeds 1 to 20) read at most 1.775 deg in the CI runs of
4411f5d and 2657ea6, while the same circuit had read 2.32 to 2.98 deg in earlier CI runs, and a second draw
(seeds 1001 to 1020, the quad2 bench, `signoff sim` on 0a6abda's circuit) read 2.996 deg with 5 samples over
2 deg. The I-Q phase spread 0.87 and 1.57 deg a sigma over the two draws. The duty cycle held in both
(48.21 to 51.79 %).

Earlier sizings, each on one draw of 20 samples at slow on the core's schematic:

| sizing | quadrature error (deg) | over 2 deg | at divq's outputs (deg) | duty cycle (%) |
|---|---|---|---|---|
| first sizing: latches at 1 mA, one HBT a side in the lane buffers | up to 3.73 | 6 | | 46.64 to 53.36 |
| four units a side in both lane buffer stages, latches at 1.6 mA | 0.10 to 3.07 | 4 | 0.05 to 2.04 | 48.67 to 51.33 |
| clock buffer (3 mA tail, 290 ohm), lower lane buffer loads | 0.0014 to 2.67 | 1 | 0.05 to 1.90 | 48.715 to 51.285 |
| the same with two units for every latch HBT | 0.08 to 2.31 | 2 | 0.01 to 1.45 | 48.73 to 51.27 |

## Cause

We moved one device at a time on the nominal slow netlist (hand runs of the quad bench's deck on the extracted
core, band 2) by one sigma of the kit's mismatch: 10 % of an HBT's area (as Nx), the threshold sigma of
3.9 mV over the root of a MOS device's area in um2, and 1.5 % over the root of an rppd's area. Each shift
times the number of like devices gives that group's share of the I-Q phase's sigma:

| group | devices | one device (deg) | sigma (deg) |
|---|---|---|---|
| lane buffer first-stage units | 16 | 0.151 | 0.61 |
| divq regeneration pairs | 4 | 0.250 | 0.50 |
| divq clock pairs | 4 | 0.248 | 0.50 |
| lane buffer output-stage units | 16 | 0.117 | 0.47 |
| div2 and its dummy, clock HBTs | 8 | 0.069 | 0.19 |
| divq tracking pairs, latch loads, lane loads, buffer units | | | 0.18 together |

They add to 1.07 deg a sigma. Every HBT figure is junction capacitance, not offset: with the kit's HBT copied
and only the area's capacitance terms scaled, a regeneration unit moved the phase by 0.233 of its 0.256 deg,
and a 3.3 mV source in series with its base moved it by 0.012 deg. A regeneration unit's share is mostly its
base-collector capacitance, which sits between ip and in, and 1 fF between ip and in moves I against Q by
0.68 deg. The latches are limited by the clock at slow: neither their load resistors (212 to 160 ohm), their
current (1.6 to 2.4 mA), emitter degeneration of the regeneration pairs (50 to 150 ohm) nor a tap for their
bases on the load resistors lowered the regeneration pairs' share, and each of them was taken back.

The lane buffers' units add capacitance to divq's outputs and to the first stage's 130 ohm outputs, and
their number is set by the duty cycle, because each unit fewer raises the pairs' offset. The two stages were
needed because the output stage's bases sat at divq's level, near vdd.

## Fix

- lanebuf is one stage of two units a side (2.5 mA, 158 ohm) whose bases take divq's outputs through 150 fF
  and sit 0.45 V below vdd, so no second stage is needed to keep the pair out of saturation. The lane units'
  share falls to 0.21 deg a sigma, and each buffer draws 2.0 mA less at typ.
- divq's clock buffer has twice the tail (about 6 mA at typ) with 230 ohm loads. The clock gates swing 0.37 V
  a side at slow against 0.26 V, the clock pairs' share falls to 0.32 deg and the regeneration pairs' to
  0.53 deg.

By the same one-device runs the fixed circuit spreads 0.70 deg a sigma. `signoff sim` of quad and quad2 at
slow reads 0.042 to 1.715 deg over the first draw and 0.025 to 1.951 deg over the second (sigma 0.72 and
0.90 deg), with duty cycles of 48.52 to 51.48 %.

Tried and taken back on the way (hand runs of both draws through the bench's deck):

| change, on top of the one-stage lane buffer | first draw (deg) | second draw (deg) |
|---|---|---|
| clock buffer tail doubled, 290 ohm loads | 1.616 | 1.903 |
| the same with 145 ohm loads | 1.971 | 2.474 |
| the same with 200 ohm loads | 1.799 | 2.102 |
| the same with 230 ohm loads (kept) | 1.716 | 1.950 |

The 290 ohm loads put the buffer's base-collector junction 0.56 V forward at slow, so they were not kept.
Three units a side in the lane buffer lowered the duty cycle's spread and raised the phase's, and a third
buffer unit a side left the phase's spread unchanged and loaded the collectors more.

## What is left

The margin to 2 deg is about 0.05 deg on the second draw. The regeneration pairs' base-collector capacitance
is now three fifths of the variance, and more clock swing is held by the buffer's headroom. Further steps
are power in the clock buffer with a lower base bias for it, and the div2 and dummy input coupling, whose
share is 0.20 deg.
