# CI: where the core-minutes go

## What failed

The CI's benches were to spend at most half the core-minutes of the run of c3fc98c on the same machine.
The clean-clone `.ci/run` of c3fc98c on this machine (8 cores, empty HOME, 2026-12-22) took 63.7 minutes
and ended SIGNOFF OPEN for the loop and SIGNOFF PASS for the drawn core. Other simulations of ours ran
beside it for most of its length (load 12 to 15), so its wall minutes are long and its core-minutes
somewhat high. Its benches printed these core-minutes:

| bench | core-minutes | wall minutes |
|---|---|---|
| lock typ, slow, fast | 30.5, 25.3, 29.8 | 42.3, 32.3, 46.9 |
| model typ, slow, fast | 13.3, 12.2, 14.8 | 13.9, 12.5, 18.9 |
| vcogain typ, slow, fast | 7.0, 6.1, 9.3 | 13.8, 12.9, 14.7 |
| vco, six runs | 16.6 | at most 3.3 |
| pump typ, slow, fast | 2.5, 4.5, 2.5 | at most 4.7 |
| pumpmm, 20 samples | 22.6 | 1.7 to 4.4 each |
| quad, 20 samples | 13.0 | about 0.7 each |
| counter, two windows | 6.9, 7.6 | 13.6, 16.8 |
| stress | 12.5 (its simulations) | 19.2 |
| logic | 1.4 | |
| flow | not printed | 43.2 (place and route 27.8, DRC 15.4), one thread |

That is 238 core-minutes printed, and about 280 with the flow.

## Cause

Each ngspice run now records its core seconds (`cost.txt`), and the runs that the rows need take most
of it. On the tree of 493a4ad at fast, beside other runs:

- the lock bench's two ten-cycle runs on the whole transistor deck take about 6 core-minutes each, at 50
  steps a 16 GHz cycle over 21 ns, and the settling run from vpre about 8 (500 reference cycles);
- the model bench's 33 tuning runs of the loaded VCO take 9 to 12 core-seconds each, and the ISF runs, at
  the 200 steps a cycle that the jitter needs, 2.5 core-minutes each for tp and for cp;
- a pump hold run takes about 9 core-seconds, a third of it its operating point, and the mismatch bench
  makes eight runs a sample;
- the counter's whole window is one run of 7 core-minutes.

A second operating point in the same ngspice process took as long as the first, so running a bench's
points in one process saves only the start-up of about a second each. The KLU solver was slower than
the default on the whole deck (29.5 against 24.8 s for 1 ns), and saving fewer vectors changed nothing.
The model and vcogain benches both read the VCO's tuning, but one with the bias block in place and one with
it held, and merging them onto either costs as much as it saves (about 99 held points against 33 in place
at fast) or moves the model's K_v away from the product's.

## What was done

- The model bench starts its jitter runs at the tuning's lock point, beside the pump, PFD and filter runs,
  and the ISF runs of tp and cp run side by side.
- The lock bench runs its filter, buffer and port decks beside its band search and warm-up.
- The flow routes on two threads and runs the DRC deck's two parts side by side (8.9 against 20.6 minutes,
  `doc/notes/flow-two-threads.md`).
- Every bench prints `bench_minutes` and `bench_cpu_minutes`.

The jitter runs now take 200 steps a cycle and the stress runs last until their peaks settle, which adds
core-minutes. The sum is therefore not halved, and ci-wall-time stays in `signoff/pending`. Halving needs
fewer simulated cycles in the rows' own runs, for example a settling run that ends once settled after the
filter's zero is placed again (the loop should then settle within about 100 reference cycles, not 500).

## Figures after

The clean-clone `.ci/run` of 5d52788 on the same machine, with nothing else running (2026-12-23), took 45.5
minutes and exited 0. Its benches printed 315 core-minutes: lock 81.3, model 53.7, stress 66.2, vcogain
19.5, pumpmm 20.5, vco 18.8, flow 14.9, quad 14.6, counter 13.9, pump 10.2 and logic 1.5. The model bench
gained 13.4 core-minutes from the jitter's 200 steps a cycle and the stress bench 54 from its settled runs;
the flow lost about 28 wall minutes. The README's cost table gives every bench.
