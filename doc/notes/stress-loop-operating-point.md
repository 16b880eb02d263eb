# Stress: whole loop has no operating point at fast above -40 C

The stress bench was to run the whole transistor deck of the lock bench, started near lock, at fast and
125 C. Its operating point fails there: Newton, dynamic and true gmin stepping, source stepping and the
transient fallback all give up, and the log shows the HBT temperature limiting receiving NaN at the first
iteration. The same deck converges at fast and -40 C in 45 s with dynamic gmin stepping, and fails at
fast and 27 C. The committed pfd and cp fail in the same way as the versions in the tree.

We cut the deck down to find the part that fails, each time with the op alone at fast and 125 C:

- the oscillator path (bias, vco, divq, both lanebufs, both div2, cml2cmos, the fb divider, pkdet) with
  refbuf, the logic divider and lf converges in 10 s;
- every block alone converges;
- the oscillator path with pfd and cp fails, and so does the whole deck without pfd and cp but with the
  counter;
- pfd, cp, counter, refbuf and lf with fb from a source converge.

The op fails once fb from the TSPC divider drives the pfd or the counter. These attempts did not help:

1. a .nodeset of every node from the whole deck's op at -40 C;
2. a .nodeset of every node from the converged oscillator path at 125 C, and a .ic of fb and fbck;
3. uic with every node set from the two converged subsets, which stopped at the first time point on an
   internal collector node of cml2cmos.

The bench therefore runs the whole deck without pfd, cp and counter (the chain run), which converges, and
puts the counter into the pump runs beside pfd and cp. Every block is then measured on transistors, but
never all of them in one run, and fb sees only its wire estimate in the chain run. The whole-loop run
stays in the bench behind --loop for when the operating point is mended.
