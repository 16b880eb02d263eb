# divq

divq is a master-slave divide-by-2 made of two HBT CML latches. Each latch has an npn13G2 tracking pair and an
npn13G2 regeneration pair over a thin-oxide nMOS clock pair, with rppd loads. A CML clock buffer, shared by
both latches, takes the VCO's collectors and drives the four clock gates. The master is transparent while ckp
is high and gives I. The slave is transparent while ckn is high and gives Q, so Q lags I by 90 deg. The
master's data input is the inverted slave output.

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.8 V, 0 V |
| ckp, ckn | input | VCO collectors, DC near vdd, 0.15 V a side at slow and 16 GHz |
| ip, in | output | I, from the master |
| qp, qn | output | Q, from the slave, 90 deg behind I |

## Clock buffer

A threshold error in a clock pair moves the moment its latch switches by the error over the slope of the gate
voltage, and I against Q with it. The collectors give only 0.15 V a side at slow, so the buffer raises the
slope at the gates.

The collectors reach the buffer's bases through 80 fF cap_cmim, and the bases are returned to their own bias
tap by 5 kohm rppd. The buffer is a pair of two single-emitter npn13G2 units a side over an nMOS mirror tail
of about 3.2 mA at typ (divq's current less the latches and the reference), with 290 ohm rppd loads. Its
outputs reach the clock gates through 150 fF cap_cmim, and each gate is returned to the clock-gate tap by 5
kohm. The coupling removes the buffer's own offset, which is a DC term. One buffer unit 10 % larger moves I
against Q by 0.03 deg.

| figure | typ | slow |
|---|---|---|
| collector swing a side (V) | 0.175 | 0.150 |
| buffer output swing a side (V) | 0.360 | 0.283 |
| clock gate swing a side (V) | 0.287 | 0.229 |
| differential gate slope at the crossing (mV/ps) | 65 | 49 |

The gate slope was 23 mV/ps at slow before the buffer. It is set by the buffer current over the capacitance of
the buffer's output node, by estimate from its swing about 37 fF, of which about 26 fF is the coupling capacitor in series with the gates. The
clock pairs are 12 um by 0.15 um, half the gate load of the earlier 24 um pairs, which still steer 1.6 mA with
this swing. By estimate, a smaller pair gains slope but loses as much to its threshold sigma.

The buffer unloads the collectors. An AC run of divq alone at typ and 16 GHz, driven differentially at the
collectors, reads 21.2 fF in parallel with 1.06 mS on each collector, against 56.0 fF and 0.24 mS for the divq
without the buffer. The VCO runs about 120 MHz higher in the same band (slow, band 3: 16.013 GHz before, 16.134 GHz with
this buffer at a 2.8 mA tail), so the quad bench's band table moved to band 4 at slow and band 12 at fast
(on the extracted core it is 6, 2 and 11). The conductance is
the buffer's input loss and adds to the tank's loss. The collectors swing 0.150 V a side at slow with it. The
stress bench's capacitor that stands for the divq clock input (8 um by 8 um cap_cmim, about 97 fF) is now four
to five times the load it stands for.

## Bias

The bias is made inside the block from vdd. An rppd string (2.4, 0.68 and 2 kohm) feeds a diode-connected nMOS
unit (10 um by 0.2 um) with 0.25 mA. The mirror gate sits at 0.54 V. The tap above the 2 kohm biases the clock
gates at about 1.0 V, and the tap above it biases the buffer's bases 0.17 V higher, both decoupled by 300 fF.
At fast and 125 C the buffer's base-collector junction reaches 0.40 V forward at the peak. Each latch tail is
7.7 units and carries about 1.7 mA at typ, and the buffer tail is 12.8 units.

The reference follows vdd and the rppd corner, so the block's current moves by about -21 % at slow and +25 %
at fast.

## Sizing

Each latch runs 1.6 mA into 212 ohm, which gives a 0.34 V swing with steep edges into the lane buffers. Every
HBT is a single emitter (Nx=1). Every MOS device is sg13_lv_nmos. A clock device 2 nm longer moves I against Q
by 0.03 deg at L = 0.15 um, so the kit's length sigma is not what limits the pairs. Wire loads of 3 fF on the
buffer outputs and on the clock gates are estimates.

Ratings at fast, 125 C and 1.89 V (quad bench with the band search, inner nodes written out, schematic):

| device | worst voltage | rating |
|---|---|---|
| buffer npn13G2, Vce | 1.32 V peak, 0.86 V mean | 1.6 V mean |
| buffer npn13G2, Vcb | 0.62 V | 3.8 V |
| buffer npn13G2, reverse Veb | none (Vbe stays above 0.55 V) | 1.0 V |
| clock pair nMOS, gate to bulk | 1.38 V | 1.65 V |
| clock pair nMOS, Vgs, Vds, Vgd | 0.99, 0.80, 0.39 V | 1.65 V |
| buffer tail nMOS, Vds | 0.50 V | 1.65 V |

The stress bench at fast and 125 C (`signoff sim` of the stress bench with 2 workers, 9.1 minutes) runs
divq and the lanes in its chain run, the whole loop without PFD, pumps and counter. Over that run the worst
thin-oxide MOS reads 1.452 V, the worst thick-oxide MOS 1.894 V, and the npn13G2 reach 1.183 V Vcb, 0.020 V
reverse Veb and 1.294 V mean Vce, all within their ratings. The bench's one missed row (1.929 V) is the
pump's up switch, which is listed in the pending file.

## Mismatch

The quad bench runs at slow with 20 mismatch samples. signoff loads the kit's mismatch sections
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

The quad bench drives divq from the transistor VCO (band nearest 16 GHz, vc 0.9 V through 100 ohm) with the
loads of pll.sp: both lane buffers with their lane loads, div2 with cml2cmos and tspc_div8 on I, the dummy
div2 on Q, and wire load estimates. Figures are taken over 16 output cycles from 2.5 ns. The VCO now holds
the extracted core, whose collector routes come with the `vco` level's `vco_routes`, and the CI figures
at slow on it are in the datasheet (CI run of 419aafb). The figures below come from runs recorded
with commit c04d592, on the core's schematic, with the band table of that time.

The nominal columns are hand runs (`python3 benches/quad.py --corner C`). The slow column with mismatch is
`signoff sim signoff/goulitclock.toml quad --corner slow -j 2`.

| figure | typ | slow | fast | slow, 20 samples |
|---|---|---|---|---|
| band, VCO frequency (GHz) | 7, 16.031 | 4, 15.924 | 12, 15.939 | 4, 15.848 to 15.967 |
| quadrature error at the lanes (deg) | 0.056 | 0.056 | 0.043 | 0.0014 to 2.67, 1 sample over 2 |
| quadrature error at divq's outputs (deg) | 0.040 | 0.047 | 0.026 | 0.05 to 1.90 |
| lane duty cycle, lowest and highest (%) | 49.97, 50.03 | 49.96, 50.04 | 49.98, 50.02 | 48.715, 51.285 |
| lane swing a leg, smallest (V) | 0.360 | 0.298 | 0.412 | 0.285 to 0.309 |
| lane common mode (V) | 1.62 | 1.55 | 1.69 | |
| divq current (mA) | 6.89 | 5.46 | 8.58 | 5.29 to 5.69 |
| lanebuf current, each (mA) | 4.38 | 3.64 | 5.33 | 3.50 to 3.88 |

At typ divq and both lane buffers draw 15.65 mA, against 14.61 mA before the clock buffer (divq 3.69 mA,
lanebuf 5.46 mA each), so they take 1.9 mW more from 1.8 V. The 20 samples meet the duty-cycle rows and miss
the 2 deg quadrature row in one sample. The causes and the four attempts are in the divq quadrature note. A
sample takes 41 to 62 s of CPU at slow. The 20 samples took 8.2 minutes, two at a time.

## Crossings

The quad bench without mismatch was run once at each of these crossings, with the band found by the lock
bench's band search (`--search`). The passives crossings of the earlier sizing were not repeated.

| crossing | band, VCO (GHz) | quadrature error (deg) | lane duty (%) | lane swing (V) | divq, lanebuf (mA) |
|---|---|---|---|---|---|
| slow, -40 C | 5, 15.906 | 0.069 | 49.97 to 50.03 | 0.287 | 5.31, 3.34 |
| fast, 125 C | 11, 16.012 | 0.045 | 49.98 to 50.02 | 0.431 | 8.81, 5.65 |
| fast, 125 C, 1.71 V and 1.14 V | 12, 15.913 | 0.040 | 49.98 to 50.02 | 0.366 | 7.52, 4.85 |

The divider starts from the operating point and divides by 2 at each of them.
