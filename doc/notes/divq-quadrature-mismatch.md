# divq and lanebuf: quadrature error under mismatch at the slow corner

The quad bench at slow with 20 mismatch samples misses the 2 deg quadrature row. With the first sizing
(latches at 1 mA, one HBT a side in the lane buffers) the lane outputs read up to 3.73 deg and 6 samples
were over 2 deg. With the sizing that mends the duty cycle (see the lane buffer duty note) they read
0.10 to 3.07 deg, with 4 samples over 2 deg. The nominal netlist reads 0.04 to 0.07 deg, so the error is all mismatch.

Two causes add about equally:

- The divider's clock pairs are only softly steered. At slow the collectors swing 0.15 V a side, the gates
  get 0.12 V a side, and the differential gate slope at the crossing is 23 mV/ps against the 0.3 V that
  steers the tail fully. Master and slave switch where their own pair's offset is crossed, so the offset of
  each nMOS pair (threshold mismatch, and the kit's 2 nm of length mismatch an instance at L = 0.13 um)
  moves I against Q. On the nominal netlist a master clock device 10 % wider moved Q by 2.0 deg. The
  divider's outputs alone read 0.05 to 2.04 deg over the 20 samples.
- The two lane buffers differ in delay. One HBT unit of the I buffer 10 % larger moved Q by -0.19 deg
  (first stage) or -0.16 deg (output stage), through its capacitance and current density. The buffers
  added -1.16 to +1.81 deg to the divider's error over the 20 samples.

What was tried:

- Attempt 1. Four HBT units a side in the lane buffers: 3.03 deg in 10 samples.
- Attempt 2. The same, with the divider's latches at 1.6 mA into 212 ohm and 24 um clock pairs, which
  keeps their overdrive: 3.07 deg in 20 samples. Faster latches did not help, because the clock pairs'
  offset over the gate slope does not depend on the latch.

The row stays unmet. What is left to try is a larger clock at the gates (the collectors give 0.15 V a side
at slow), clock pairs of larger area with larger coupling capacitors to keep the divider ratio, which loads
the collectors and moves the bands, and more units a side in the lane buffers.
