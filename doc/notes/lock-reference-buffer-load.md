# Ten-cycle runs started late after the clock buffers

In the clean-clone CI run of c92d1e0 both ten-cycle runs at slow started about 26 ps later than aimed
(+66.4 and -13.4 ps against +40 and -40 ps), so lock_cycles failed on its first-error check. At typ and
fast the same shift was 19 and 14 ps and stayed inside the 20 ps the check allows.

The lock bench places the reference from the first fb edge of its warm-up and from the reference buffer's
delay, which a short deck of its own measures. That deck still loaded ref with the PFD, the logic divider
and the counter, as `pll` did before the equal clock buffers. In `pll` ref now drives only two
sg13g2_buf_2 inputs, so the buffer is faster there than in the deck that times it.

The deck now loads ref through the same two buffers, with the PFD on one and the logic divider and the
counter on the other, and the same wire estimates. Run by hand at typ and slow (`Bench.buffer_delay`,
schematic), the delay fell from 318.3 to 298.2 ps and from 401.7 to 375.1 ps, by the 20 and 27 ps that the
runs had started late.
