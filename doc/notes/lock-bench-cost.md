# Cost of the lock and model benches

## What failed

In CI the lock bench spent about 66 core-minutes a corner and took 32 to 38 minutes of its 45, and the
model bench spent about 22, much of it in operating-point retries of its phase-path decks. The whole
`signoff run` must fit in 50 minutes on 8 cores with every bench under half its `minutes`.

## Where the time went

- The VCO fit read 3 ns runs, and the band found by the search was run again at 0.9 V for the fit.
- The warm-up ran 4.5 ns of the whole deck with the pump disabled, and its placement was then wrong by up
  to 500 ps, so the ten-cycle runs proved little.
- Every deck went through the retry list from the top, so the second deck of a pair that differs only
  in its sources' timing (phase-path probe and aligned run, warm-up and ten-cycle runs) failed its
  operating point again.

## Changes

- The lock bench reads the VCO in the model bench's 1.2 ns runs, and a bench reads each point of a run
  length once (`Bench.tuning_points`), so the fit no longer repeats the band search's point at 0.9 V.
- The warm-up is the ten-cycle runs' own deck with no reference edge, paused by a `stop when` condition
  right after its first usable fb edge (about 1.3 ns of the whole deck).
- Decks of one family (the name up to its last underscore) start from the solver setting that last
  served the family. The whole deck's family starts at gmin 1e-11, which converged at typ after the first
  three settings had failed.
- The block runs start as soon as the lock voltage is known, beside the port, buffer and warm-up runs.
- The model bench reads the PFD's window flag beside the block runs.

## Figures

`signoff sim` of the lock bench with two workers (schematic, 2026-12-21, on the 8-core machine shared
with other runs):

| corner | wall | CPU | longest runs |
|---|---|---|---|
| typ | 20.5 min | 36.8 core-minutes | early and late about 10, settling run from vpre about 9 core-minutes |
| slow | 22.3 min | 37.6 core-minutes | two time-step retries of the settling runs |
| fast | 25.6 min | 43.2 core-minutes | early 13.1, late 13.9, settling run from vpre 8.6, phase step 3.1 core-minutes |

The settling run from vpre now lasts 500 reference cycles, so that it settles (`lock-settling-start.md`),
and it costs about 8.6 core-minutes. With two workers the fast corner takes about 25 minutes, over half
of the bench's 45. Three workers would bring it near the longest single run, about 14 minutes after the
first three, but that was not run within this machine's share.

The model bench with two workers took 7.9 minutes and 10.9 core-minutes at typ (`signoff sim`,
schematic), with no operating-point retry and its figures unchanged from the run of 740d026 (bandwidth
4.68 to 6.22 MHz, peaking 0.92 dB, jitter 0.201 ps, cold start 24.96 us).

## Charge table in place of the block runs

The lock bench no longer runs the pump deck (three vc points) or the two phase-path decks. One charge
table on the settling runs' own deck (66 reference cycles of the bench aid's deck, about 1.3
core-minutes) now gives the model its pumps, pulse and skew, and the filter runs stay. The first version
made one table for each settling run, at the middle of the run's own span of vc. At typ and slow the two
tables gave gains within 0.3 % of each other, so one table halfway between vpre and the lock voltage
now serves both runs, and the phase step at typ read 4.7 % against it as against its own.

`signoff sim` of the lock bench with two workers and two tables (schematic, 2026-12-21, beside other
runs, load about 6 on 8 cores):

| corner | wall | CPU | notes |
|---|---|---|---|
| typ | 25.6 min | 44.6 core-minutes | no retry |
| slow | 25.9 min | 46.0 core-minutes | both tables failed a time step with trap and ran again with gear |
| fast | 25.4 min | 45.3 core-minutes | early 14.2, late 13.4, from vpre 9.9, phase step 2.8, each table 1.3, warm-up 0.8 minutes of wall |

With one table (commit e177fcb, two workers, beside fewer runs) the bench at slow took 20.9 minutes and
35.6 core-minutes: early 9.7, late 9.8, from vpre 8.9, phase step 2.8 and the table 1.4 minutes of
wall, the table after a failed time step with trap. Why the table's deck fails with trap at slow,
while the settling runs on the same deck do not, was not traced.

Most of the time goes to the two ten-cycle runs on the whole deck, which hold a 1.25 ps step over about
21 ns each, and the settling run from vpre. The preliminary runs (bias, band search, VCO fit, port,
buffer and warm-up) take about 2.6 minutes. With three workers, as in CI, the two ten-cycle runs and the
settling run from vpre run together, and the bench cannot finish sooner than the longest of them.

The model bench was not changed. At typ with two workers (`signoff sim`, commit 37bfe19, schematic) it
took 7.2 minutes and 10.3 core-minutes, 4.1 of them in the VCO runs, 3.0 in the block runs and 3.1 in
the jitter estimate, and its figures were those of the CI run of c92d1e0 (bandwidth 4.75 to 6.07 MHz,
peaking 0.94 dB, jitter 0.56 ps, cold start 15.79 us).
