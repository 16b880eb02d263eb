# divq

divq is a master-slave divide-by-2 made of two HBT CML latches. Each latch has an npn13G2 tracking pair and an
npn13G2 regeneration pair over a thin-oxide nMOS clock pair, with rppd loads. The master is transparent while
ckp is high and gives I. The slave is transparent while ckn is high and gives Q, so Q lags I by 90 deg. The
master's data input is the inverted slave output.

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.8 V, 0 V |
| ckp, ckn | input | VCO collectors, DC near vdd, 0.15 V a side at slow and 16 GHz |
| ip, in | output | I, from the master |
| qp, qn | output | Q, from the slave, 90 deg behind I |

## Clock input

The collectors reach the clock-pair gates through 250 fF cap_cmim coupling capacitors. Each gate is returned
to the bias node by a 5 kohm rppd. About 83 % of the collector swing reaches the gates. At slow the gates
swing 0.12 V a side and the differential gate slope at the crossing is 23 mV/ps, so the pairs are steered
softly (quad bench, slow, nominal, schematic).

## Bias

The bias is made inside the block from vdd. An rppd string (3.2 kohm and 2 kohm) feeds a diode-connected
nMOS unit (10 um / 0.2 um) with 0.25 mA. The mirror gate sits at 0.54 V and the tap between the resistors
(about 1.0 V, decoupled by 300 fF) biases the clock gates, which leaves about 0.32 V across each tail
device at slow. Each tail is 7.7 units and carries about 1.7 mA at typ.

The reference follows vdd and the rppd corner, so the block's current moves by about -19 % at slow and +24 % at fast.

## Sizing

Each latch runs 1.6 mA into 212 ohm, which gives the same 0.34 V swing as the first sizing (1 mA into
340 ohm) with edges about 1.6 times steeper. The steeper edges are what keep the lane buffers' offsets from
turning into duty-cycle error (see the lane buffer duty note). The clock pairs are 24 um wide so that their
overdrive stays as it was at 1 mA. Every HBT is a single emitter (Nx=1). Every MOS device is sg13_lv_nmos. The rating check (at most 1.07 V
on any terminal pair at fast, 1.89 V, -40 and 125 C) was made on the first sizing and has not been
repeated.

The first sizing's sensitivity sweep (8 to 40 GHz from a 100 ohm source) has not been repeated on this
sizing. The quad bench divides correctly from the transistor VCO at typ, slow and fast and at every
crossing listed below.

## Mismatch

The quad bench runs at slow with 20 mismatch samples. signoff loads the kit's mismatch sections
(mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch and hbt_wcs_mismatch) with one seed a sample. In ngspice
the kit draws each device's mismatch with agauss once an instance, when the subcircuit is expanded. We
checked that this acts:

- A small deck of divq printed each device's parameters for seeds 1, 2 and 3. Every npn13G2 got its own
  area factor (sigma 10 %) and every nMOS its own delvto, and the values changed with the seed.
- Two equal rppd resistors carried currents 0.14 % and 0.29 % apart with seeds 1 and 2, and exactly equal
  currents with the plain section.
- A hand run of seed 1 through `benches/quad.py --seed 1` repeated signoff's first sample to the last digit,
  so the seeds are fixed.
- The 20 samples give 20 different figures.

Note that the kit's HBT area sigma does not shrink with Nx, so a larger device matches no better than a
small one. Only more instances average it.

## Results

The quad bench drives divq from the transistor VCO (band nearest 16 GHz, vc 0.9 V through 100 ohm) with the
loads of pll.sp: both lane buffers with their lane loads, div2 with cml2cmos and tspc_div8 on I, the dummy
div2 on Q, and the wire load estimates. Figures are taken over 16 output cycles from 2.5 ns, on the
schematic.

The corners were run once each by hand (`python3 benches/quad.py --corner C`, run folders under
build/quad/cross). The slow column with mismatch is signoff's run of the 20 samples
(`signoff sim build/cfg/quad.toml quad --corner slow`).

| figure | typ | slow | fast | slow, 20 samples |
|---|---|---|---|---|
| band, VCO frequency (GHz) | 7, 15.925 | 3, 16.013 | 11, 15.997 | 3, 15.944 to 16.059 |
| quadrature error at the lanes (deg) | 0.069 | 0.043 | 0.067 | 0.10 to 3.07, 4 samples over 2 |
| quadrature error at divq's outputs (deg) | 0.070 | 0.043 | 0.064 | 0.05 to 2.04 |
| lane duty cycle, lowest and highest (%) | 49.96, 50.04 | 49.95, 50.05 | 49.97, 50.03 | 48.67, 51.33 |
| lane swing a leg, smallest (V) | 0.381 | 0.332 | 0.422 | |
| lane common mode (V) | 1.62 | 1.55 | 1.69 | |
| divq current (mA) | 3.69 | 3.00 | 4.56 | 2.91 to 3.12 |
| lanebuf current, each (mA) | 5.46 | 4.54 | 6.65 | 4.42 to 4.70 |

The 20 samples meet the duty-cycle rows (48 to 52 %) and miss the 2 deg quadrature row. The cause and what
was tried are in the divq quadrature note. A sample takes 48 to 69 s of CPU at slow (19.6 core-minutes for
the 20 samples, on a loaded machine).

## Crossings

The quad bench without mismatch was run once at each crossing of the specification's ranges, with the band
found by the lock bench's band search (`--search`). The passives crossings keep tt transistors and HBTs.
All four divide correctly and meet the rows with a wide margin, so the quadrature error is a matter of
mismatch alone.

| crossing | band, VCO (GHz) | quadrature error (deg) | lane duty (%) | lane swing (V) | divq, lanebuf (mA) |
|---|---|---|---|---|---|
| slow, -40 C | 4, 15.941 | 0.070 | 49.95 to 50.05 | 0.312 | 2.83, 4.14 |
| fast, 125 C, 1.71 V and 1.14 V | 11, 15.975 | 0.037 | 49.97 to 50.03 | 0.382 | 4.10, 6.06 |
| typ, passives wcs | 4, 15.907 | 0.064 | 49.96 to 50.04 | 0.382 | 3.40, 5.05 |
| typ, passives bcs | 11, 15.949 | 0.054 | 49.97 to 50.03 | 0.377 | 4.03, 5.96 |
