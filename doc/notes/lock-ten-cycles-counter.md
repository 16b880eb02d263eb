# Lock bench: the ten-cycle runs without the counter

## What failed

In the clean-clone `.ci/run` of f62542c the lock bench spent 40 to 48 core-minutes a corner and took
31.4 to 34.4 of its 60 minutes, over half. The two ten-cycle runs on the whole transistor deck took 10
to 14 core-minutes each, and the counter alone takes about a third of the whole deck's time
(doc/notes/lock-whole-cost.md), although the loop does not pass through it.

## Fix

The warm-up and the two ten-cycle runs simulate `pll_loop`, which `loop_decks.loop_top` makes from
`spice/pll.sp` with the counter replaced by the load of its inputs (two kit capacitors of 11.0 and
12.3 fF, which an AC run of the counter alone read on fb and ref at 500 MHz at typ, the mean of both
input levels). The counter hangs on buffers of its own (xrefaux, xfbaux), which stay, so the loop's
nodes see the same load. The power row, judged at typ, takes a run of the whole deck with the counter
in place, started as the early run, over its second and third reference cycles.

## Figures

`signoff sim` of the lock bench at typ on the code committed as 3aef445, the extracted VCO core and the
schematic of every other block, 2026-12-22, beside two other simulations and the end of a CI run:

| | whole deck (CI run of f62542c) | counter replaced |
|---|---|---|
| early run: first, last and mean error, vi change, tank edges | 39.3, 71.9, 54.9 ps, 0.902 mV, 319 | the same to the printed digit |
| late run | -40.6, 2.0, -21.3 ps, -0.768 mV, 319 | the same to the printed digit |
| power | 54.62 mW (early run) | 54.63 mW (whole-deck power run) |
| bench | 42.5 core-minutes, 31.9 minutes | 34.8 core-minutes, 14.1 minutes |

The settling run from vpre is now the longest run of the bench (about 9 core-minutes at a 20 ps largest
step). A trial at 50 and 100 ps cut it to 6.7 and 7.1 core-minutes, but moved the phase errors by up to
6.4 and 7.1 ps against the 20 ps run, more than the 4.2 ps by which the model and the run differ, so the
step stays at 20 ps.
