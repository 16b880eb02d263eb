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
