# Start state of the phase path

The first started-in-lock runs pulled vc from 1.036 V to 0.77 V in the first 1.4 ns, before any edge had
reached the PFD, and vi fell in both the leading and the lagging run. The kit flip-flops of the PFD came out
of the operating point with dn set, so the proportional pump sank its full current from the start.

The reference buffer showed a second fault in the same runs. Its input is AC-coupled, and the operating
point biases the inner node at the inverter's trip point while the source sits at its low level. The first
falling edge then brought the node back to the trip point only, and the output stayed high for a whole
cycle.

The lock bench now starts the reference source at its mean level, and sends one early reference pulse at
0.1 ns that resets the PFD. Every run then starts from an idle PFD and a buffer in its steady state.
