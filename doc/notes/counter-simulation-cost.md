# Counter: testbench far over its CPU target

The counter testbench needs one 512-cycle window (about 1.03 us) for each of the three fb frequencies and a 2 us hold after the first, 5.3 us of simulated time at a 10 ps maximum step. A 60 ns trial run on the 462-transistor block took 65 s (6,700 time points, 2.9 iterations a point, 2.8 ms of device evaluation an iteration), and the full runs took 99 min of CPU at typ and 105 min at slow. The 8-minute target for a testbench cannot be met with a full window, because a single window already costs more than that.

Device evaluation takes over 85 % of the time, about 5 us for each PSP transistor and iteration, and the time step is already set by the clock edges (a 50 ps maximum step only saved a factor of 1.8). Pulling the gated ref and fb edges in from the window or shortening the hold would no longer test what the block must do, so the testbench keeps the full sequence.

Some things help. The block was cut from 480 to 462 transistors by making all ten window stages TSPC behind a static stop latch. The logic loads are kit capacitors, not kit inverters. The reference is stopped and restarted inside the hold, not after it.

The clean-clone CI run of 0a23960 took 15.4 and 16.2 minutes for the two windows, over half the bench's
30, because the other benches load the machine. We raised the largest step from 40 to 80 ps (25 steps a
reference cycle). Both windows of `signoff sim` at fast then took 454 and 501 s against 538 and 560 s at 40
ps, run side by side on the same machine, and printed the same counts, with the window lengths 511.97 and
511.98 periods against 511.98 and 511.98.
