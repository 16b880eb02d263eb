# VCO: route loads outside the core

The routes that leave the drawn core are estimated in one place, subcircuit `vco_routes` in `spice/vco.sp`,
which the `vco` level instantiates. Every deck that holds the VCO therefore carries them, the whole deck
too, and `pll.sp` no longer writes a collector estimate of its own.

## What was missing

Only the whole deck carried a route estimate on the VCO, 8 fF on each collector for the route to divq. The
loaded-VCO decks that set the band plan, K_v and the jitter (benches `vco`, `vcogain`, `model`, `stress` and
`quad`) hold `vco` without `pll`, and of them only the quadrature bench wrote the 8 fF again. The routes
from the tank nodes to the coil were counted nowhere. The extraction covers only what the core draws, and
the coil, the choke, divq and pkdet all sit outside it.

## Estimates

We take a floorplan with the coil below the core on the tank axis, and divq with the choke's ends beside the
core's right edge, level with the collector channel. Both sit 20 um outside the cell. The lengths come from
the tracks in the GDS that `layout/vco_core.py` writes (a cell of 405.8 by 426.8 um). The tp and tn tracks
end 9.9 um either side of the centre line, 118.7 um above the cell's bottom edge. The cp track ends 186 um
short of the right edge, and the cn track 90 um short.

| net | route | length | layer | estimate |
|---|---|---|---|---|
| tp, tn | tank track down over the bank to the coil | 140 um | 2 um TopMetal2 | 9.6 fF each |
| tp to tn | the two coil routes side by side, 17.8 um apart | 140 um | TopMetal2 sidewall | 1.6 fF |
| tp, tn | pkdet tap from the coil route | 20 um | 0.5 um Metal3 | 1.4 fF each |
| cp, cn | collector channel to divq and the choke | 206 um | 1 um Metal3 | 15.4 fF each |

The capacitance per length comes from the kit's Magic extraction rules at their nominal values, area plus
both edges to the substrate: 68.8 aF/um for 2 um of TopMetal2 (3.23 aF/um2, 31.2 aF/um an edge), 74.7 aF/um
for 1 um of Metal3 and 68.7 aF/um for 0.5 um of Metal3 (12.0 aF/um2, 31.4 aF/um an edge). The sidewall term
is 227 aF/um over the gap plus 1.9 um. The cn route is given the length of the cp route, because the two are
to be matched. Over the bank the TopMetal2 routes lie above metal, not substrate, so their estimate is on
the low side.

## Effect

Bench `vco` ran outside signoff with `benches/vco.py --workers 1`, with the header and leaf netlist that
`deckrun.signoff_environment` writes for the corner, so every run simulates the extracted core
(`build/extracted/vco_core_merged.spice` of `make extract`). The figures before at slow, 125 C and at
fast, -40 C are from commit cf700f4 and equal those of the CI run of 3485c6e. The other two are from that
CI run. The figures after are from cf700f4 with `vco_routes`. Typ was not run.

| corner | temperature | f_low before | f_low after | f_high before | f_high after | overlap before | overlap after |
|---|---|---|---|---|---|---|---|
| slow | -40 C | 14.197 | 14.004 | 16.659 | 16.360 | 263.6 | 246.3 |
| slow | 125 C | 14.077 | 13.885 | 16.497 | 16.205 | 236.0 | 221.9 |
| fast | -40 C | 15.446 | 15.216 | 17.560 | 17.250 | 174.5 | 160.2 |
| fast | 125 C | 15.364 | 15.134 | 17.421 | 17.109 | 123.7 | 115.1 |

Frequencies are in GHz and overlaps in MHz. The routes lower the plan by 190 to 310 MHz. At slow the top is
now 16.205 GHz at 125 C and 16.360 GHz at -40 C, 195 and 40 MHz under the 16.4 GHz of `vco_high`, so that
row fails at both temperatures. The bottom at fast and -40 C gains margin, 384 MHz under 15.6 GHz, and every
overlap stays above 115 MHz. At the sensitivities of earlier hand runs of the tank deck at typ (-17.4 MHz a
femtofarad on a base, -3.1 on a collector) the bases' 14.2 fF, counting the coupling twice, give about
-250 MHz and the collectors' 15.4 fF about -50 MHz.

`signoff sim` of bench `vco` was not run, because the machine was shared with a reference run. The tank
bench of the analog configuration read 15.907 GHz at typ, as before, because its deck holds vco_core with a
coil, choke and wells of its own and not the `vco` level.

The two rows can still both be met, because f_high at slow, 125 C over f_low at fast, -40 C is 1.065 against
the 1.051 that they need. The plan would have to move up by about 1.9 %, which leaves about 100 MHz at each
end (slow, 125 C and fast, -40 C) and needs a coil near 0.382 nH in place of 0.396 nH. The amplitude then
falls with the coil's parallel resistance. Shorter routes would serve better, and a core that brings its
tank lines to its edge next to the coil would drop most of the 140 um.

## Inner node check

The wells' estimates reach the core's nets by their names (xcore.well1p and so on). ngspice takes a path
name that matches no net for a new floating node, so a renamed well net would have dropped its estimate
without a word. `deckrun.run` now refuses a deck that names a node inside a vco_core instance which the
vco_core it includes lacks, and the unit tests in `tests/test_inner_nodes.py` cover a core without the node,
one with it, and the project's own `vco.sp` against the core's schematic. Decks that signoff runs itself,
such as the tank bench of the analog configuration, are not covered by it.

## Open

- The quadrature bench adds 8 fF on each collector beside `vco_routes`, so its collectors carry both.
- The noise estimate's latch runs, which hold divq without the VCO, still load the collectors with 8 fF.
- The tank bench carries none of the route estimates.
