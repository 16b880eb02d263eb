# divq and lanebuf: quadrature error under mismatch at the slow corner

The quad bench at slow with 20 mismatch samples misses the 2 deg quadrature row. The nominal netlist reads
about 0.05 deg, so the error is all mismatch. Four sizings have been run:

| sizing | quadrature error, 20 samples (deg) | over 2 deg | at divq's outputs (deg) | duty cycle (%) |
|---|---|---|---|---|
| first sizing: latches at 1 mA, one HBT a side in the lane buffers | up to 3.73 | 6 | | 46.64 to 53.36 |
| attempt 2: four units a side, latches at 1.6 mA | 0.10 to 3.07 | 4 | 0.05 to 2.04 | 48.67 to 51.33 |
| attempt 3: clock buffer, lower lane buffer loads | 0.0014 to 2.67 | 1 | 0.05 to 1.90 | 48.715 to 51.285 |
| attempt 4: attempt 3 with two units for every latch HBT | 0.08 to 2.31 | 2 | 0.01 to 1.45 | 48.73 to 51.27 |

The attempt 3 and 4 figures are from `signoff sim signoff/goulitclock.toml quad --corner slow -j 2` on the
schematic. The standard deviation of the I-Q phase over those samples is 0.97 deg for attempt 3.

## Where the error comes from

We measured one-device sensitivities on the nominal slow netlist with the attempt 3 sizing (quad bench by
hand, one change a run, figures at the loaded lane outputs):

| change | I-Q phase shift (deg) |
|---|---|
| 3 mV in series with one clock device's gate (master tracking or hold device) | +0.23, -0.24 |
| one clock device 2 nm longer (L = 0.15 um) | -0.03 |
| one latch HBT (master data pair, xq1) 10 % larger | +0.07 |
| one clock buffer HBT unit 10 % larger | -0.03 |
| one latch load resistor 1 % larger (master, slave) | -0.11, +0.11 |
| one first-stage lane buffer unit 10 % larger | -0.17 |
| one output-stage lane buffer unit 10 % larger | -0.14 |
| 1 fF on one leg: ip, the lane buffer's first-stage output | -0.18, -0.22 |

With the kit's sigmas (threshold about 2.9 mV for a 12 um by 0.15 um device, 10 % HBT area an instance, about
0.5 % for these rppd loads) the clock pairs give about 0.45 deg, the lane buffers about 0.7 deg, and the latch
HBTs and load resistors together about 0.3 deg. The latch figure rests on one position only, and sample 4 below suggests
that other positions weigh more. The threshold sensitivity was 0.15 deg/mV before the clock
buffer (0.33 deg for one sigma of a 24 um clock device).

The lane buffers' share does not come from offset. A larger unit adds junction capacitance to one leg of a
node that charges through a load resistor, which delays the edge that charges that leg and leaves the other
edge in place. Emitter degeneration of 25 to 100 ohm a unit left the unit sensitivities unchanged. The shift
scales with the node's load resistance. More units do not help, because each Nx=1 unit brings its own 10 % of
junction capacitance.

Sample 4 is the worst (2.67 deg at the lanes, -1.90 deg at divq's outputs in the hand run of that seed).
We printed that sample's device values and cancelled one group at a time in that sample (threshold errors
by sources in series with the gates, HBT areas by Nx = 1/area). The clock pairs gave -0.74 deg, the latch
HBTs -0.91 deg, and the same values put into the nominal netlist gave -0.07 deg for the clock buffer. Latch
loads of four times the area moved the phase by only 0.09 deg. The groups add up to the whole error, and
the latch HBTs are the largest share in this sample: the master's data pair reads 1.17 against 0.94 and
the slave's hold pair 1.01 against 0.86.

Note that mm_ok=0 on one instance changes the kit's random draws of every instance expanded after it (one
latch HBT set so changed a later clock device's threshold from 1.59 to -5.03 mV). Switching a group's
mismatch off in a sample therefore does not isolate that group, and only cancelling the printed values does.

## What was tried

- Attempt 1. Four HBT units a side in the lane buffers: 3.03 deg in 10 samples.
- Attempt 2. The same, with the divider's latches at 1.6 mA into 212 ohm and 24 um clock pairs, which keeps
  their overdrive: 3.07 deg in 20 samples. Faster latches did not help, because the clock pairs' offset over
  the gate slope does not depend on the latch.
- Attempt 3. A CML clock buffer in divq (two npn13G2 units a side, about 3.2 mA at typ, 290 ohm loads) between
  the collectors and the clock gates, and clock pairs of 12 um by 0.15 um to halve the gate load. At slow the
  gates now swing 0.23 V a side instead of 0.12 V, and the differential gate slope is 49 mV/ps instead of 23
  mV/ps. The lane buffers' first stage runs 1.6 mA into 130 ohm (was 1.25 mA into 224 ohm) and the output
  stage 2.5 mA into 144 ohm (was 4 mA into 90 ohm) to pay for the buffer. Result in the table.
- Attempt 4. Attempt 3 with each latch HBT split into two single-emitter units at 0.8 mA each, to average
  the latch HBTs' area error: 0.08 to 2.31 deg with 2 samples over 2 deg, 0.01 to 1.45 deg at divq's
  outputs, and a standard deviation of the I-Q phase of 1.14 deg. It was not better than attempt 3 and
  was taken back.

The buffer reaches 0.23 V a side and not the 0.35 V that was aimed at. The gate slope is set by the buffer
current over the capacitance of its collector node (about 37 fF, of which 26 fF is the coupling capacitor in
series with the gates), and a smaller clock pair gains no slope per unit of threshold sigma. About 5 mA would
be needed for 0.1 deg a sigma from each clock device, and the power budget of divq and lanebuf allows about 1
mA more than attempt 2.

The row stays unmet with four recorded attempts, and the sizing of attempt 3 is kept. What is left is power: a larger clock buffer current, and
lower load resistances (more current at the same swing) in divq's latches and the lane buffers' first stage.
