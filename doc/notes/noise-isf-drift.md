# ISF steps read against a drifting oscillator

The first ISF extraction fitted a straight line to four rising crossings before each kick and another to
four crossings after its transient, and took the phase step as the gap between the lines at the kick. On
the loaded VCO at typ (band 7, vc 0.9 V, 16 kicks of 3 fC, 100 steps a cycle) the kicks into cp gave
-0.21 and -1.16 (x 1e12 rad/C) at phases 0.04 and 0.00, which a smooth ISF cannot do.

The period printed cycle by cycle showed the cause. After 20 cycles of warm-up it was still moving by
about 0.5 fs a cycle (30 fs over the next 60 cycles) while the bias and coupling capacitors settled. A
line fitted before a kick and carried six to nine cycles forward misses by about 10 fs, against steps of
90 fs.

Fix: every crossing of the run goes into one least-squares fit, a polynomial of the cycle index (degree
6) for the drift plus one step for each kick, with the five crossings after each kick left out. Phase and
period are read from the fitted trend, because the crossing nearest a kick is moved by the pulse itself.
The kick was raised from 3 fC to 10 fC (about 0.03 rad). The unit tests cover a quadratic drift and a
decaying wobble after each kick.
