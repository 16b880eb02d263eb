# lanebuf: duty cycle under mismatch at the slow corner

With one HBT a side in each stage (Nx=1 pair at 1.25 mA, Nx=2 pair at 4 mA), the quad bench at slow with
20 mismatch samples read a lowest duty cycle of 46.64 % and a highest of 53.36 %, and 5 of the 20 samples
were outside 48 to 52 %. The divider's own outputs stayed within 49.3 to 50.5 %, so the lane buffers made
the error.

The kit draws the npn13G2 area factor once an instance, with a sigma of 10 % whatever Nx is. A pair's
offset is then about Vt ln(A1/A2) plus the ohmic drop that scales with 1/A, and at 125 C and the peak-fT
current density it came to 9 to 16 mV in the worst samples. A differential edge moves by the offset over
its slope, which is only 12 mV/ps at the divider's outputs and 18 mV/ps at the output stage's bases, and the
rising and falling edges move in opposite directions. On the nominal netlist one device 10 % larger moved
the duty cycle by 0.78 % in the first stage and by 0.62 % in the output stage.

We made the changes in two steps and ran the 20 samples after each:

- Attempt 1. Four Nx=1 units a side in both stages, same currents. One unit 10 % larger now moves the duty
  cycle by 0.25 % (first stage) and 0.17 % (output stage). Ten samples were run and the duty cycle still
  reached 46.26 %, because the extra input capacitance slowed the divider's edges as well. The run was
  stopped there.
- Attempt 2. The same buffer with the divider's latches at 1.6 mA into 212 ohm, which keeps the swing and
  steepens the divider's edges. The 20 samples read 48.67 to 51.33 %.

The quadrature error is not mended by either step (see the divq quadrature note).
