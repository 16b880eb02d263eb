# divq

divq is a master-slave divide-by-2 made of two HBT CML latches. Each latch has an npn13G2 tracking pair and an
npn13G2 regeneration pair over a thin-oxide nMOS clock pair, with rppd loads. A CML clock buffer, shared by
both latches, takes the VCO's collectors and drives the four clock gates. The master is transparent while ckp
is high and gives I. The slave is transparent while ckn is high and gives Q, so Q lags I by 90 deg. The
master's data input is the inverted slave output.

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.8 V, 0 V |
| ckp, ckn | input | VCO collectors, DC near vdd, 0.21 V a side at slow and 16 GHz |
| ip, in | output | I, from the master |
| qp, qn | output | Q, from the slave, 90 deg behind I |

## Clock buffer

A threshold error in a clock pair moves the moment its latch switches by the error over the slope of the gate
voltage, and I against Q with it. The collectors give only 0.21 V a side at slow, so the buffer raises the
slope at the gates. A steeper gate edge also lowers the latches' delay error from the random part of their
own junction capacitance.

The collectors reach the buffer's bases through 80 fF cap_cmim, and the bases are returned to their own bias
tap by 5 kohm rppd. The buffer is a pair of two single-emitter npn13G2 units a side over an nMOS mirror tail
of about 6 mA at typ (divq's current less the latches and the reference), with 230 ohm rppd loads. Its
outputs reach the clock gates through 150 fF cap_cmim, and each gate is returned to the clock-gate tap by 5
kohm. The coupling removes the buffer's own offset, which is a DC term. One buffer unit 10 % larger moves I
against Q by 0.01 deg.

| figure | typ | slow | fast, 125 C |
|---|---|---|---|
| collector swing a side (V) | 0.24 | 0.21 | 0.23 |
| buffer output swing a side (V) | 0.53 | 0.45 | 0.56 |
| clock gate swing a side (V) | 0.43 | 0.37 | 0.43 |
| differential gate slope at the crossing (mV/ps) | 114 | 81 | 114 |

These are hand runs of the quad bench's deck on the extracted core at bands 6, 2 and 12. The gate slope is set
by the buffer current over the capacitance of the buffer's output node, most of it the coupling capacitor in
series with the gates. With the earlier 3 mA tail and 290 ohm loads the same runs read 69 and 55 mV/ps at typ
and slow. The clock pairs are 12 um by 0.15 um. By estimate, a smaller pair gains slope but loses as much to
its threshold sigma, and a 16 um pair read the same quadrature spread in the hand runs.

The buffer's swing is held by its headroom. Its collectors come within 0.47 V of its bases at slow and 0.57 V
at fast and 125 C (forward base-collector bias at the peak), against 0.26 and 0.45 V with the earlier 290 ohm
loads at half the tail. With 290 ohm at this tail the quadrature spread was a little lower, but the junction
reached 0.56 V forward at slow, so the loads were cut to 230 ohm.

The buffer loads the collectors through its input capacitance and loss, which grow with its current. Against
the 3 mA tail the VCO runs 13 MHz lower at slow (band 2) and 15 MHz lower at typ (band 6), and the tank's
differential swing is 2 to 4 % smaller. The stress bench's capacitor that stands for the divq clock input
(8 um by 8 um cap_cmim, about 97 fF) stands for a load several times smaller.

## Bias

The bias is made inside the block from vdd. An rppd string (2.4, 0.68 and 2 kohm) feeds a diode-connected nMOS
unit (10 um by 0.2 um) with 0.25 mA. The mirror gate sits at 0.54 V. The tap above the 2 kohm biases the clock
gates at about 1.0 V, and the tap above it biases the buffer's bases 0.17 V higher, both decoupled by 300 fF.
Each latch tail is 7.7 units and carries about 1.7 mA at typ, and the buffer tail is 25.6 units.

The reference follows vdd and the rppd corner, so the block's current moves by about -21 % at slow and +25 %
at fast.

## Sizing

Each latch runs 1.6 mA into 212 ohm, which gives a 0.34 V swing with steep edges into the lane buffers. Every
HBT is a single emitter (Nx=1). Every MOS device is sg13_lv_nmos. A clock device 2 nm longer moves I against Q
by 0.03 deg at L = 0.15 um, so the kit's length sigma is not what limits the pairs. Wire loads of 3 fF on the
buffer outputs and on the clock gates are estimates.

Ratings at fast, 125 C and 1.89 V (quad bench by hand with the band search, band 11, inner nodes written out,
extracted core):

| device | worst voltage | rating |
|---|---|---|
| buffer npn13G2, Vce | 1.45 V peak, 0.78 V mean | 1.6 V mean |
| buffer npn13G2, Vcb | 0.74 V | 3.8 V |
| buffer npn13G2, reverse Veb | none (Vbe stays above 0.58 V) | 1.0 V |
| clock pair nMOS, gate to bulk | 1.52 V | 1.65 V |
| clock pair nMOS, Vgs, Vds, Vgd | 1.06, 0.94, 0.56 V | 1.65 V |
| buffer tail nMOS, Vds | 0.34 V | 1.65 V |

The stress bench at fast and 125 C (`signoff sim` of the stress bench with 2 workers, 9.1 minutes) runs
divq and the lanes in its chain run, the whole loop without PFD, pumps and counter. Over that run the worst
thin-oxide MOS reads 1.452 V, the worst thick-oxide MOS 1.894 V, and the npn13G2 reach 1.183 V Vcb, 0.020 V
reverse Veb and 1.294 V mean Vce, all within their ratings. The bench's one missed row (1.929 V) is the
pump's up switch, which is listed in the pending file.

## Mismatch

The quad bench runs at slow with 20 mismatch samples, and the quad2 bench runs the same deck over a second
draw of 20, with signoff's seeds plus 1000. signoff loads the kit's mismatch sections
(mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch and hbt_wcs_mismatch) with one seed a sample. In ngspice
the kit draws each device's mismatch with agauss once an instance, when the subcircuit is expanded. We checked
that this acts:

- A small deck of divq printed each device's parameters for seeds 1, 2 and 3. Every npn13G2 got its own area
  factor (sigma 10 %) and every nMOS its own delvto, and the values changed with the seed.
- Two equal rppd resistors carried currents 0.14 % and 0.29 % apart with seeds 1 and 2, and exactly equal
  currents with the plain section.
- A hand run of seed 1 through `benches/quad.py --seed 1` repeated signoff's first sample to the last digit,
  so the seeds are fixed.
- The 20 samples give 20 different figures.

Note that the kit's HBT area sigma does not shrink with Nx, so a larger device matches no better than a small
one. Only more instances average it.

## Results

The quad bench drives divq from the transistor VCO (extracted core with its route estimates, band nearest
16 GHz, vc 0.9 V through 100 ohm) with the loads of pll.sp: both lane buffers with their lane loads, div2 with
cml2cmos and tspc_div8 on I, the dummy div2 on Q, and wire load estimates. Figures are taken over 16 output
cycles from 2.5 ns.

The nominal columns are hand runs of the bench's deck on this sizing. The slow column with mismatch is
`signoff sim signoff/goulitclock.toml quad quad2 --corner slow`, both draws of 20 samples.

| figure | typ | slow | fast | slow, 40 samples |
|---|---|---|---|---|
| band, VCO frequency (GHz) | 6, 15.994 | 2, 15.963 | 12, 15.911 | 2, 15.913 to 16.029 |
| quadrature error at the lanes (deg) | 0.104 | 0.162 | 0.069 | 0.025 to 1.951 |
| quadrature error at divq's outputs (deg) | 0.066 | 0.149 | 0.042 | 0.022 to 1.697 |
| lane duty cycle, lowest and highest (%) | 49.98, 50.02 | 49.96, 50.04 | 49.99, 50.01 | 48.52, 51.48 |
| lane swing a leg, smallest (V) | 0.363 | 0.294 | 0.421 | 0.272 to 0.297 |
| lane common mode (V) | 1.62 | 1.55 | 1.69 | |
| divq current (mA) | 9.68 | 7.49 | 12.21 | 7.20 to 7.66 |
| lanebuf current, each (mA) | 2.39 | 1.93 | 2.96 | 1.80 to 2.02 |

At typ divq and both lane buffers draw 14.46 mA, 1.27 mA less than with the earlier clock buffer and two-stage
lane buffers. Both draws meet the quadrature and duty-cycle rows: quad_error reads 1.715 deg at most
(sample 4) and quad2_error 1.951 deg (sample 4 of the second draw, seed 1004), and the I-Q phase spreads 0.72 and 0.90 deg a sigma over
the two draws. The margin to 2 deg is small, and the failure note gives
what sets the rest of the spread (`doc/notes/divq-quadrature-mismatch.md`). A sample takes 37 to 53 s of CPU at slow.

## Crossings

The quad bench without mismatch was run once at each of these crossings on this sizing, with the band found
by the lock bench's band search (`--search`).

| crossing | band, VCO (GHz) | quadrature error (deg) | lane duty (%) | lane swing (V) | divq, lanebuf (mA) |
|---|---|---|---|---|---|
| slow, -40 C | 3, 16.014 | 0.161 | 49.97 to 50.03 | 0.286 | 7.65, 1.81 |
| fast, 125 C | 11, 15.969 | 0.048 | 49.99 to 50.01 | 0.444 | 11.97, 3.12 |
| fast, 125 C, 1.71 V and 1.14 V | 11, 15.974 | 0.052 | 50.00 to 50.00 | 0.376 | 10.35, 2.66 |

The divider starts from the operating point and divides by 2 at each of them.
