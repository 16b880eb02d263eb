# Flow: two threads and a shorter detailed route

## What failed

The flow bench ran every tool on one thread and took 22.8 minutes in the CI run of 3ed1dee (17.4 of place
and route, 7.1 of the kit's DRC deck) and 48 of its 60 minutes on a machine of the same kind that was
about twice as slow. It must end within a third of its minutes there, so it needs about 10 minutes or less
on this machine beside the other benches.

## Where the time went

We ran `python3 flow/run.py --workers 1` on 3646dbc into a folder of its own. The machine was not idle: a
clean-clone CI run of c3fc98c and other bench runs held the load between 12 and 14 on its 8 cores, so the
figures are those of a loaded machine, not of the flow alone. The steps are read from the stock flow's own
logs.

| step | seconds, one thread |
|---|---|
| synthesis | 7 |
| floorplan | 4 |
| placement | 20 |
| clock tree | 9 |
| global route | 78 (61 of them pin access) |
| detailed route | 620 (70 of them pin access, then five passes) |
| fill and finish | 14 |
| the flow's make between steps | 31 |
| static timing at slow and fast, power at typ | 5 |
| DRC, rule tables (deep) | 117 |
| DRC, maximal rule set (deep) | 326 |
| whole bench | 1234 (20.6 minutes, 19.8 core-minutes) |

Detailed route began with 1,428 violations, nearly all Metal2 spacing and shorts, and its passes ended
with 1,428, 595, 554, 39 and 0. Each of the first three took 2.5 to 3 minutes, whatever its count. The
global router had put 32 % of the Metal2 tracks to use and 2.6 % of Metal4.

## Changes

- Global route leaves Metal2 mostly to pin access: its layer adjustment is 0.8 on Metal2, 0.4 on Metal3
  and 0.3 on Metal4 and Metal5 (`flow/fastroute.tcl`), where it was 0.3 on all four.
- The stock flow runs with NUM_CORES = 2, which global and detailed route use.
- The DRC deck's two parts, its rule tables and its maximal rule set, run side by side, one KLayout
  each on one thread, in the runner's flat mode. `flow/run.py` takes the switches, the merge and the
  verdict from the kit's runner and starts the two KLayout processes itself, because the runner runs
  them one after the other in its single-process mode and starts one KLayout for each of its 37 tables
  in its parallel mode.
- The bench prints each step's wall and CPU seconds, the DRC parts' seconds, and `bench_minutes` and
  `bench_cpu_minutes` (its own and its children's CPU time) at its end.

We tried the routing layers with one thread, each through the whole flow:

| global-route adjustment | detailed route | passes |
|---|---|---|
| 0.3 on Metal2 to Metal5 | 620 s | 1,428, 595, 554, 39, 0 |
| Metal2 0.6, the others 0.3 | 372 s | 890, 213, 174, 0 |
| Metal2 0.8, Metal3 0.4, Metal4 and Metal5 0.3 | 280 s | 687, 102, 88, 0 |

A cell padding of one site in global and detailed placement on top of the 0.6 setting cut pin access
from about 60 s to 17 s, but one Metal3 spacing violation was still left when the run was stopped in the
router's twelfth pass, and the wires were 8 % longer, so it was not taken.

The flow with the chosen setting wrote the same database at every step, bit for bit, on one thread and
on two, so the threads change only the time.

On the same routed block, the maximal rule set took 199 s flat against 326 s deep, with no error in
either. Both merged databases hold the same 862 rules. Where a rule fails, flat mode lists each
placement of a cell's error, where deep mode lists it once for the cell, so a failing run counts more
errors, and a clean run still counts none.

## Figures

Every run below had the machine to share with other bench runs (load 7 to 14 on 8 cores), so the spread
between two runs of the same code is wide. The two runs by hand on 3646dbc and 5fb7f31 overlapped.

| run | code | minutes | core-minutes | place and route | DRC |
|---|---|---|---|---|---|
| one thread, by hand | 3646dbc | 20.6 | 19.8 | 13.1 | 7.4 |
| one thread, by hand | 3646dbc | 26.7 | 22.9 | 18.8 | 7.8 |
| two threads, by hand | d90bcbe | 8.1 | 11.8 | 4.6 | 3.4 |
| two threads, `signoff sim` | d90bcbe | 8.9 | 12.8 | 5.0 | 3.8 |
| two threads, by hand | 5fb7f31 | 8.3 | 11.9 | 4.9 | 3.4 |

The first run by hand on d90bcbe, step by step:

| step | seconds | CPU seconds |
|---|---|---|
| synthesis, floorplan, placement, clock tree | 45 | 54 |
| global route | 39 | 72 |
| detailed route (28 of pin access, passes of 687, 102, 88 and 0 violations) | 142 | 262 |
| fill and finish | 17 | 17 |
| the flow's make between steps | 34 | |
| static timing and power | 4 | |
| DRC, rule tables and maximal rule set side by side | 203 (72 and 203) | |
| whole bench | 485 | 708 |

At 8.1 to 8.9 minutes here, the bench would take about 16 to 18 minutes on the machine that was twice as
slow, within the 20 minutes that a third of its 60 allows. The DRC's maximal rule set, at about 200 s on
one thread, is now the longest single piece.

The runs of each code gave the same figures:

| figure | 3646dbc | d90bcbe and 5fb7f31 |
|---|---|---|
| detailed-route violations | 0 | 0 |
| errors of the kit's DRC deck, density rules aside | 0 | 0 |
| setup slack, slow / fast | 6.973 / 11.36 ns | 7.101 / 11.43 ns |
| hold slack, slow / fast | 0.4798 / 0.082 ns | 0.4781 / 0.0801 ns |
| derate | 5 % | 5 % |
| power at typ | 4.83 mW | 4.80 mW |

The slacks and the power move with the layer adjustment, not with the threads. The global placer's
routability mode reads the same adjustment, so the placement moved as well as the routes, and the wires
are 1 % shorter (126.7 against 128.0 mm).

## Cores

The bench holds no core of the benches' pool (`benches/cores.py`, see the note "CI: the benches' simulations
held to the machine's cores"). The pool counts every tool process of a bench that is not registered with it,
so both KLayout parts count as a core each while they run. A second core taken with `cores.core()` would
instead register the bench and wait for a spare core, and in CI there is seldom one: during the CI run of
c3fc98c on this machine, with other bench runs beside it, the pool held 8 to 10 registered benches and 2
spare cores taken, with 13 to 15 waiters at priority 0 ahead of the flow's. The second part would then start
only when the first ended, as before. The second thread of global and detailed route is not counted, because
it is a thread of one OpenROAD process that cannot wait for a core once the process has started, and for
about 3 minutes the machine then carries one thread more than the pool sees.

The bench's command keeps `--workers 1`, which no longer sets any thread count: the flow runs on two
threads in the bench and by `make flow` alike.
