# CI: the benches' simulations held to the machine's cores

## What failed

signoff runs up to eight bench runs at once on the 8-core machine, one core each, and each bench
started its own workers on top (lock 3, stress 3, model 3, vco 3, the flow 2), so the load stood near 15
for most of a run. In the clean-clone `.ci/run` of f62542c the spec group took 45.7 minutes: the lock
bench took 31.4 to 34.4 of its 60 minutes and the flow bench 30.8 of its 60, over half of each, and the
whole run passed 50 minutes. The earlier trial of file-lock slots for every ngspice run
(doc/notes/ci-core-slots.md) held the load to the cores but made a bench's first run wait behind the
others' short runs, which lengthened the longest chain.

## Fix

`benches/cores.py` hands out the cores to every simulation that `deckrun.run` starts. A bench's first
simulation at a time runs at once on the core that signoff gave the bench; each further one at the same
time waits for a spare core, one that no registered bench, no spare already taken and no tool run outside
the benches (signoff's own decks, layout checks, a hand run) is using. Waiters of a lower priority number
go first: the lock bench 0, the stress bench 1, the others 2. The state is a folder of locked files under
the temporary folder, shared by every process on the machine, and a file left by a process that died
counts as free. The benches' `--workers` now set only how many runs a bench may have at once (lock 5,
stress 4); the flow runs on one core, because its tools are counted only as tools.

`tests/test_cores.py` checks the count (a bench's own tools are not counted twice, a tool of no bench
is), the order of a first, a spare and a waiting run on two cores, the priority, a file left by a dead
process, and a garbled file, which fails.

## Figures

The clean-clone `.ci/run` of 419aafb (2026-12-22, 8 cores, nothing else running) took 43.5 minutes: 39.2
in the loop configuration's benches, 3.3 in its three faults and under a minute in the drawn core's
configuration, with the load near 9 throughout. Against half their minutes:

| bench | minutes | half | core-minutes |
|---|---|---|---|
| model typ, slow, fast | 16.5, 15.5, 18.4 | 15 | 15.8, 14.8, 17.5 |
| lock typ, slow, fast | 18.2, 22.7, 30.4 | 30 | 32.5, 28.3, 33.8 |
| stress | 17.3 | 20 | 14.5 |
| flow | 27.8 (18.3 place and route, 9.5 DRC) | 30 | |
| counter, pump, pumpmm, quad, vco, vcogain | at most 9.4, 5.1, 1.9, 0.9, 3.2, 6.8 | 15, 15, 10, 10, 10, 15 | |

The model bench runs on its own core alone from the start, where every core is taken by a bench, and
misses. Spare cores went to waiters in the order they began to wait, so the lock bench at typ took most
of them and the bench at fast ran alone until typ and slow had ended. From the next commit a waiter
whose bench holds fewer spare cores goes first within a priority, and the lock, model and stress benches
share priority 0.

The clean-clone `.ci/run` of d4a0a0b (2026-12-22, 8 cores, nothing else running), with spare cores
shared, took 38.5 minutes: 34.8 in the loop configuration's benches and 2.8 in its faults. The lock bench
took 21.1, 19.8 and 24.1 minutes at typ, slow and fast, the stress bench 14.7, the flow 24.5 (17.4 place
and route, 7.1 DRC) and the counter at most 9.4; the model bench took 13.7, 15.2 and 17.4 of its 30
minutes, still over half at typ and fast (signoff/pending, ci-wall-time).

The clean-clone `.ci/run` of 3ed1dee (the same code with the tail-input stand-in in one constant) took
36.2 minutes: lock 20.8, 18.3 and 21.4, stress 12.8, flow 22.8, counter at most 8.4, and the model bench
11.4, 13.5 and 15.0 at slow, typ and fast, so it sits at half its minutes at fast. The two runs differed
by 2.4 minutes at fast; the cause of that spread was not examined.
