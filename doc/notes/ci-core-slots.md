# CI: one ngspice run a core, by file locks

## What failed

signoff starts every bench and corner at once, each with its own workers, and in the clean-clone CI run
of 0a23960 the load stood near 15 on 8 cores. We tried to hold the benches of one checkout to the cores:
`deckrun.run` took one of eight slots, a lock on a file under build/slots, for each ngspice run, and
waited while all were taken.

The clean-clone `.ci/run` of e5dd7c8 then ended SIGNOFF FAIL after 46.5 minutes in `signoff run`: the model
bench at fast passed its 30 minutes, and the model bench at typ and slow took 15.5 and 20.2 minutes against
11.1 to 11.6 before. The lock bench's whole-deck ten-cycle runs, 10 to 14 core-minutes each, waited for
slots behind the short runs of the other benches and started late, so the longest chains ended last. A lock
bench run at slow and the layout helper shared the machine during the first 17 minutes of that run, so the
figures are not a clean measure, but the cause was plain in the list of running decks.

## Fix

The slots were taken back. Without an order of priority they lengthen the critical path, because a
bench's first run waits as long as its last. The load of the benches stayed above the cores, and the
clean-clone run of a4067d8, with nothing else on the machine, took 25 minutes with every bench under half
its minutes.
