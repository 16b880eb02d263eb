# vco

The VCO is an npn13G2 LiT pair (B. Sadhu et al., "A Linearized, Low-Phase-Noise VCO-Based 25-GHz PLL With
Autonomic Biasing", IEEE J. Solid-State Circuits, 2013, Section II). The bases are the tank nodes tp/tn. Each
collector is coupled to the opposite base by Cc (about 470 fF). The collector's own capacitance to AC
ground is now mostly the varactor slices behind their coupling caps, so Cd is cut to 24 fF. The emitters
share a tail made by a x48 nMOS mirror of the current entering itail. The mirror's gate sits behind
510 to 580 kohm of rhigh (five pieces in series) and a 12 pF cap_cmim, a pole of 20 to 29 kHz, so neither
the bias core's noise on itail nor the filter resistor's own noise reaches the tail in the loop's band.
A 10/0.13 um nMOS, driven through a minimum inverter from the quiet pin, shorts the resistor while quiet
is low (preset, band search, calibration, fault, and 63 cycles after each base-bias write or code move),
so the tail follows itail within 0.04 to 0.11 us then (`doc/notes/vco-tail-filter-bypass.md`). When quiet
rises the tail current drops by about 0.4 % at fast, from the switch's charge and the copy's gate current
through the resistor. The calibration steps only vbase, which does not pass through this filter. An
earlier 50 kohm rppd (260 kHz) passed its own thermal noise to the tail (`doc/notes/bias-noise-share.md`).

The tail was x40 (6.4 mA at it = 8) until the swing was raised toward the LiT limit. At 6.4 mA the pair
was current-limited, with 0.77 V differential peak at typ and the collector-base junction never near
forward bias, so the phase noise only improved with the base-bias code. At 7.7 mA the tank reaches
about 1.04 V at typ on the top codes, where its growth stops, and the VCO's own phase noise has its
lowest point inside the base-bias range (see Amplitude against base bias, and the phase-noise table in
`doc/blocks/noise.md`).

The VCO runs at the codes of the operating table (`model/operating_codes.csv`), which every bench reads:
tail code 8 and a base-bias code within one of the lowest phase noise at 10 MHz in the band nearest 16 GHz
(10, 13 and 5 at typ, slow and fast; typ moved from 8 to 9 when the quieter tail filter moved its optimum to 10, and to 10 when divq's stronger clock buffer moved it to 11, `doc/notes/vco-pn-table-code.md`).
The base bias is referred to vdd (vbase = vdd - 0.54 V + 20 mV a code), so the pair's collector-base
bias stays with its collectors. We placed the range from hand sweeps of vbase held below vdd on the
extracted core (the VCO's own noise from the ISF and `.noise`, band nearest 16 GHz, vc 0.9 V):

| corner, tail code | vdd - vbase at the optimum | swing there | collector-base peak | phase noise at 10 MHz |
|---|---|---|---|---|
| typ, 8 | 0.375 V | 1.01 V | +0.39 V | -129.7 dBc/Hz |
| slow, 8 | 0.27 V | 0.84 V | +0.36 V | -126.2 dBc/Hz |
| slow, 11 | 0.42 V | 0.97 V | +0.34 V | -127.5 dBc/Hz |
| fast, 8 | 0.44 V | 1.15 V | +0.42 V | -132.3 dBc/Hz |

The minimum is interior at tail codes 8 and 11 at every corner, with the junction 0.33 to 0.42 V forward
there, while at codes 3 and 5 the noise still falls at the top of the range. The curve is steeper toward
small vdd - vbase, where the junction conducts and the swing stops growing. At slow, code 8 puts the
optimum near the top of the range, and the table keeps code 13 there. The vcogain bench prints the curve
against the code at each corner and its best code (rows vco_pn_optimum_inside and vco_pn_table_code).

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.8 V, 0 V |
| vddl | supply | 1.2 V, bank drivers only |
| tp, tn | tank | bases, DC = vbase |
| cp, cn | output | collectors, DC = vdd less about 10 mV |
| vctrl | input | 0.4 to 1.4 V, frequency rises with it |
| vbase | input | coil centre tap, vdd less 0.24 to 0.54 V, not used inside vco_core |
| itail | input | current in, 160 uA at tail code 8 gives a 7.7 mA tail |
| vwell | input | 1.65 V from the bias block, top of the varactor-well ladder, 41 uA |
| band3..band0 | input | 1.2 V CMOS, frequency falls as the code rises |
| quiet | input | 1.2 V CMOS from the logic, low closes the tail filter's bypass |

vco.sp holds vco_core with the coil (a = tp, b = tn, ct = vbase) and the choke (a = cp, b = cn, ct = vdd).
The coil is 0.381 nH differential with a series loss per half of omega L / coil_q at 16 GHz and 10 fF to
ground at each end. The choke is 4 nH differential with Q about 8 and 3 ohm of DC resistance per half. Its
resonance with the collector capacitance lies near 4 GHz, and the tank coil shorts the bases there.

## Band bank

Each bit has two cap_cmim units, one from each tank node, joined by a thin-oxide nMOS switch (17 fF and
18.2 um per unit, L = 0.13 um, Q about 33). The switch gates are driven between vss and vddl by two kit
inverters. A gate at vdd would put 1.8 V on a thin-oxide gate over the grounded substrate, and a thick-oxide
switch has several times the on-resistance for its off capacitance. A 25/35 kohm divider from the inverted
bit biases both switch nodes at 0 V when on and at 0.7 V when off, through 20 kohm each.

The units and switches are 30 % larger than in the first bank, and the coil is 0.381 nH instead of 0.45.
The drawn wiring adds capacitance that the bank does not switch, which narrowed the tuning range until
16.4 GHz at slow, 125 C and 15.6 GHz at fast, -40 C could not both be reached
(`doc/notes/layout-band-plan-extracted.md`). The coil went to 0.396 nH for the drawn core, and then to
0.381 nH when the route estimates outside the core lowered the plan by 190 to 310 MHz (note "VCO: band
plan over the route estimates"). The switches' junction areas in the schematic are the drawn
ones. The kit's PCell already shares each diffusion between two fingers, 0.19 um a side.

## Varactors

The varactor is five slices of lv pMOS, each built from single-finger units with m because the kit's RF
gate and well resistances do not fall with ng. Every slice has its well (with source and drain) coupled to
a collector by a cap_cmim of four times its capacitance, and every gate sits on one node, `gate`, fed from
vctrl through two 1 kohm rppd in parallel. The two sides drive `gate` in antiphase, so it is a virtual
ground for the tank, and a 1.88 pF cap_cmim holds it for the common mode. A slice's capacitance falls as
vctrl rises through its well level less about 0.5 V, so the wells' levels stagger the slices' steps
across the window.

Every slice takes its well from vwell, the bias block's 1.65 V reference, slices 1 and 2 directly and
slices 3 to 5 from taps of a 40 kohm rppd ladder, so no step moves with the supply. No well can sit
above vwell, so slices 1 and 2 make the top of the window from the upper tail of their step, and their
coupling caps are about 13 times their capacitance instead of 4, which lets the well swing with nearly
the whole collector swing and stretches that step up to 1.4 V (`doc/notes/vco-slice-restagger.md`).

| slice | fingers a side (W/L) | well level | coupling cap | well feed |
|---|---|---|---|---|
| 1 | 64 (2/0.13 um) | vwell (1.65 V) | 2.46 pF | 200 kohm rhigh, clamped |
| 2 | 41 (2/0.13 um) | vwell (1.65 V) | 1.56 pF | 200 kohm rhigh, clamped |
| 3 | 10 (2/0.3 um) | 0.785 vwell (1.30 V) | 0.30 pF | 200 kohm rhigh, clamped |
| 4 | 10 (2/0.3 um) | 0.670 vwell (1.11 V) | 0.30 pF | 50 kohm rppd |
| 5 | 10 (2/0.3 um) | 0.530 vwell (0.87 V) | 0.30 pF | 50 kohm rppd |

Slice 1's well was on vdd until it set most of the supply pushing: 0.894 of K_v at fast, tail code 5,
with the vdd-referred base bias of be720a2, against 0.011 with only its well and its clamps' bulks moved
to vwell (vcogain at fast by hand on both trees). With both top slices on vwell, the 1.3 to 1.4 V step fell to 220 to 250 MHz/V and the span
passed 2 at typ and slow, which the larger coupling caps, the lower taps and the smaller lower slices
restored. The ladder's first tap feeds no slice and stays as the divider's upper step.

The two upper slices use the 0.13 um length for its Q above 20 and the longest tail of its step toward zero
gate-to-well voltage, which the top of the window rests on. The lower slices use L = 0.3 um, whose
capacitance moves 2.3 to 1 over a wider step, so they add less fixed capacitance.

A thin-oxide gate at vctrl sees its well level less vctrl. For slices 1 to 3 that would exceed 1.65 V with
vc at 0 V, where a loop that cannot lock may leave it. Each of their wells therefore has a thick pMOS
clamp (1/0.5 um, source on the well, gate on `gate`, drain at vss), which holds the well about
1.1 V above vctrl. The clamp is off wherever its slice is in its step, and its current returns to vss, so
no DC current flows into vctrl. In a run of the bare VCO at fast, 125 C, vdd 1.89 V with the strongest
codes (vbase 1.5 V, 230 uA, band 0) the largest thin-oxide gate-to-well voltage was 1.40 V, on slice 4 with
vc at 0 V. That run predates the x48 tail and the base-bias floor of 1.14 V (the strongest codes now give 1.59 V and about 11 mA). `benches/stress.py` runs the same cases on the loaded VCO, and it was not run here.

Each well has an estimated 0.8 fF a finger of n-well to substrate capacitance, in `vco.sp` (see Layout, Checks). The ladder draws 41 uA
from vwell. The clamps of slices 1 to 3 have their bulks on vwell.

## Control port

At loop frequencies the collectors and the wells are AC ground, so the port is the slices' gate
capacitance and the 1.88 pF cap behind the two 1 kohm resistors. Bench `vcogain` reads it by an AC run of
the loaded VCO at the band nearest 16 GHz (schematic).

| corner | band | C at 1 MHz, vc 0.9 V | R at 10 MHz, vc 0.4 / 0.9 / 1.4 V | C halves at (lowest of the three vc) |
|---|---|---|---|---|
| typ, 27 C | 7 | 2.99 pF | 388 / 483 / 535 ohm | 106 MHz |
| slow, 125 C | 3 | 3.19 pF | 476 / 545 / 579 ohm | 90 MHz |
| fast, -40 C | 12 | 2.79 pF | 288 / 413 / 506 ohm | 125 MHz |

The capacitance changes by less than 6 % over the window. The series R reads lower toward the bottom of
the window, where the clamps begin to conduct.

## Results

The benches run the loaded VCO of the lock bench (divq and pkdet as loads, band code from tie cells
through kit buffers) with vc forced through 100 ohm. The bias block's outputs are held at its own operating
point, read at the same corner from the loaded VCO with the bias block in place (vbase through 10 ohm,
itail from a current source), because the bias block doubles the cost of each transient. Each point is a
transient from a 10 mA, 10 ps kick at 50 steps a cycle with trap, and the period is read from the 6th to the
18th rising crossing of tp - tn. That reads within 3 MHz of a 3 ns run (fast, band 11). Reading from the
4th to the 11th crossing would have saved a third of the bench's time, but it read 18 MHz low at typ and
moved local K_v by up to 5 %, so we kept the later window. The window's ends run for 1.5 ns, and the
points between them stop two cycles after the 18th crossing at the band's lowest frequency.

Holding the bias outputs is optimistic where the swing is large. With the bias block in place, vbase rises
with the rectified base current, by 87 mV at fast in band 8, and the top of the window flattens there
(`doc/notes/vco-tail-code-lit.md`). The model bench runs its VCO points with the bias block in place, so
its least K_v can lie under this bench's.

### Tuning range, bench `vco` (extracted core)

| corner | temperature | f_low | f_high | smallest overlap |
|---|---|---|---|---|
| typ | -40 C | 14.855 | 17.097 | 214.4 |
| typ | 125 C | 14.755 | 16.934 | 160.6 |
| slow | -40 C | 14.270 | 16.664 | 247.7 |
| slow | 125 C | 14.149 | 16.508 | 223.4 |
| fast | -40 C | 15.504 | 17.572 | 161.2 |
| fast | 125 C | 15.421 | 17.430 | 115.6 |

Frequencies are in GHz and overlaps in MHz, from hand runs of bench `vco` on commit b5ac024 (0.381 nH
coil, route estimates, tail code 5), `benches/vco.py --workers 1` with the header and netlist of
`deckrun.signoff_environment` at each temperature. Every corner covers 15.6 to 16.4 GHz. The thinnest
margins are the top at slow and 125 C, 108 MHz over 16.4 GHz, and the bottom at fast and -40 C, 96 MHz
under 15.6 GHz. On the schematic, before the core was drawn, the range at slow and 125 C had been 13.990
to 16.873 GHz.

### Local gain over the locking range, bench `vcogain` (schematic)

The locking range is every band and 0.1 V step of the window whose frequencies meet 15.6 to 16.4 GHz at
the corner. The bench runs the window's ends from bands 6 to 8 outwards until the locking bands and their
neighbours are known, then the points between that the range needs, judged by interpolating between the
points run so far.

| corner | locking bands | K_v min | K_v max | span | reach | CPU | wall |
|---|---|---|---|---|---|---|---|
| typ, 27 C | 3 to 11 | 455 | 591 | 1.30 | 3.15 | 6.28 | 3.39 |
| slow, 125 C | 0 to 7 | 447 | 707 | 1.58 | 3.29 | 5.23 | 3.34 |
| fast, -40 C | 8 to 15 | 293 | 534 | 1.82 | 3.04 | 7.29 | 4.45 |

K_v is in MHz/V, the reach in band steps, CPU in core-minutes and wall time in minutes of one invocation
of `benches/vco.py --gain --workers 2` (with the pushing runs below), 08:34 to 08:43 UTC. The lowest K_v
lies at fast in the 1.2 to 1.3 V step of the lower bands (band 15, 293 MHz/V), between slice 2's step
on its fixed well and slice 1's on vdd, which sits 0.09 V higher at fast than at typ. That dip sets the
span at fast, 9 % under the limit. In band 7 at typ the steps from 0.4 to 1.4 V read 462, 470, 553, 578,
506, 524, 536, 520, 558 and 550 MHz/V.

The reach is the smallest window range of a locking band over its mean distance to the adjacent bands.

On the extracted core, with the route estimates and the 0.381 nH coil, hand runs of `benches/vco.py --gain`
on commit b5ac024 read:

| corner | locking bands | K_v min | K_v max | span | reach | port pole |
|---|---|---|---|---|---|---|
| typ, 27 C | 2 to 11 | 276 | 498 | 1.804 | 2.66 | 110.0 MHz |
| slow, 125 C | 0 to 6 | 359 | 532 | 1.482 | 2.74 | 93.2 MHz |
| fast, -40 C | 7 to 15 | 225 | 453 | 2.013 | 2.83 | 129.9 MHz |

The span at fast is over its limit of 2. Every band there has its lowest K_v in the 1.0 to 1.1 V step and
its highest in the 0.7 to 0.8 V step, and the route estimates' 5 % less swing deepened that dip. No coil
value mends it (note "VCO: band plan over the route estimates").

### Pushing from vdd, bench `vcogain` (schematic)

The bench runs the band nearest 16 GHz at vc 0.4, 0.9 and 1.4 V with the bias block in place (not held),
at the corner's vdd and 50 mV toward the middle of the supply range, and divides each frequency change by
the local K_v of its own run's table. Row `vco_pushing` takes the largest share.

| corner | band | vdd | pushing at vc 0.4 / 0.9 / 1.4 V | largest share of K_v |
|---|---|---|---|---|
| typ, 27 C | 7 | 1.80 to 1.85 V | +18 / +18 / -80 MHz/V | 0.145 at 1.4 V |
| slow, 125 C | 3 | 1.71 to 1.76 V | +94 / +140 / +128 MHz/V | 0.283 at 1.4 V |
| fast, -40 C | 12 | 1.84 to 1.89 V | +4 / 0 / -16 MHz/V | 0.039 at 1.4 V |

On the ladder from vdd the pushing was -464 MHz/V at typ, band 7, vc 1.03 V (0.85 of K_v). Slices 2 to 5
no longer move with vdd. Two paths are left:

- Slice 1's well is on vdd. Below about 1 V it is deep in inversion and hardly moves, and near the top of
  the window it carries most of K_v.
- The collectors sit at vdd through the choke, so vdd sets the collector-base bias of the pair, and near
  the LiT limit the junction's capacitance moves with it. At slow, where vdd is lowest, this gives
  +94 to +140 MHz/V over the whole window. A base bias referred to vdd (vdd less a coded drop) would hold
  the collector-base bias instead, and it was not built.

### Amplitude against base bias (schematic)

The sweep of `make fit` runs the loaded VCO with its bias block in place at vc 0.9 V
(`doc/blocks/noise.md`). Amplitudes are differential peak values of tp - tn over vb 0, 5, 9, 12 and
15.

| corner, band | it 8 (7.7 mA at typ) | it 12 (9.6 mA at typ) |
|---|---|---|
| typ, 7 | 0.954, 0.993, 1.020, 1.035, 1.040 V | 1.215, 1.249, 1.248, 1.227, 1.189 V |
| slow, 3 | 0.803, 0.832, 0.851, 0.861, 0.839 V | 1.020, 1.042, 1.036, 1.018, 0.980 V |
| fast, 12 | 1.087, 1.131, 1.163, 1.184, 1.194 V | 1.386, 1.428, 1.431, 1.406, 1.361 V |

The amplitude stops growing, and then falls, on the upper codes, which we read as the collector-base
junction conducting (the LiT limit). At it 8 that happens at vb 12 to 15, and at it 12 at vb 5 to 9. The
frequency falls with it, by up to 2 GHz/V of vbase on the top codes, which is why the base bias must be
quiet (`doc/notes/noise-bias-pushing.md`).

The tail grew from 6.4 to 7.7 mA at it = 8, and the bias block's vdd current from 501 to 638 uA at typ
(bias_typ, which includes the 41 uA of the varactor ladder now taken from vwell). The ladder's 90 uA
no longer flows from vdd in the VCO. That is about +1.33 mA, 2.4 mW at 1.8 V, estimated from these
figures and not read from a run of the whole IP.

## Crossings

These crossings were run on the VCO before the larger tail and the well reference, and were not run
again. Bench `vco` was run once, outside CI, at the crossings of process, supply, temperature and passives that
the specification's ranges allow. The slow process at -40 C is the slow corner at -40 C in the table above.
The others were run with `benches/vco.py` under headers written for them (schematic).

| crossing | f_low | f_high | smallest overlap (bands) | CPU |
|---|---|---|---|---|
| slow process, -40 C (ss, wcs, 1.71/1.14 V) | 14.017 | 17.043 | 370 (13, 14) | 4.2 |
| fast process, 125 C, low supply (ff, bcs, 1.71/1.14 V, coil_q 12) | 15.223 | 17.912 | 283 (11, 12) | 3.7 |
| tt transistors, wcs passives (27 C, 1.80/1.20 V, coil_q 11) | 14.025 | 17.010 | 346 (13, 14) | 3.0 |
| tt transistors, bcs passives (27 C, 1.80/1.20 V, coil_q 11) | 15.186 | 17.946 | 322 (11, 12) | 2.7 |

Frequencies are in GHz, overlaps in MHz and CPU in core-minutes. Every crossing covers 15.6 to 16.4 GHz
with overlapping bands, so none needed a mend. Bench `vcogain` was not run at the crossings.

## Layout

The core is drawn by `layout/vco_core.py` (`make layout`, into build/gds/vco_core.gds). It places the kit's
PCells from SG13_dev, the kit's npn13G2 cell from its device library and the kit's sg13g2_inv_1, and wires
them itself. The coil and the choke stay pi models outside the cell.

![VCO core layout](../plots/vco_core_layout.png)

The plot is made from the built GDS by `layout/plot.py` (`make layout-plot`). Implants, wells, markers and
vias are hidden in it.

### Floorplan

The devices sit in six rows. From the bottom they are:

- the bank's dividers and isolation resistors
- the bank, with the switches in the centre, the units beside them and the drivers at the left
- the pair, the tail mirror, Cc and Cd
- the varactor coupling caps
- the varactor slices with their well resistors and clamps
- the bias parts (tail filter, gate cap, well ladder and its decoupling)

A channel lies between two rows. Each net of a channel has one Metal3 track there, which Metal2 stubs
reach from the Metal1 pins and Metal4 stubs from the capacitor plates. A net that is needed in more than
one channel gets a TopMetal2 spine in a lane beside the rows. The script checks the spacing between
the wiring of different nets on the layers it routes before it writes the GDS, and the kit's deck checks
the rest.

The cell is 436.4 by 390.2 um (170,281 um2, since the tail filter's five rhigh pieces, bypass switch and
inverter; 405.8 by 426.8 um before, `doc/notes/vco-tail-filter-bypass.md`). The two 90 by 45 um halves of
the 12 pF tail-filter cap (one 90 by 90 um cap is over the kit's largest MIM area) and the resistors of 36
to 96 um set most of it.

### Symmetry and the tank wiring

Every item of the tank is drawn once on the left and placed again as its mirror image about the centre
line, with the p and n names swapped (cp and cn, tp and tn, well1p and well1n, bx and by). The two halves
are therefore mirror images down to the stub positions. The one crossing is at Cc. Cc2 sits just left of
the centre line, beside the left pair whose base it drives, and its top plate crosses to cn. Cc1, its
mirror image, sits right of the centre line. The crossing is therefore on the collector tracks, where a
femtofarad moves the frequency about a sixth as much as on the bases (see below).

The rows are ordered so that each tank net stays in one channel: tp and tn between the bank and the pair,
cp and cn between the pair and the coupling caps. No tank net needs a spine. The tank tracks are 1 um of
Metal3 with 2.2 um to their neighbours. The tp and tn tracks share one height, one on each side of the
centre line. The cp and cn tracks both run past the centre line to reach Cc, so they lie 4.8 um apart in
height, and this is the only part of the tank that is not mirrored. The extraction gives the two sides
the same load within 2 %.

The bank units sit beside the switches, set on the top edge of the bank row, so each unit's top plate
rises straight into the tp and tn channel. The bank's resistors, whose 38 to 67 um bodies would otherwise set the bank
row's height and lengthen each unit's stub, have their own row below. The switch gates and the drivers
are wired in the channel under the bank, so the tank channel carries only tp, tn, tail and vss.

| net | extracted capacitance to all other nets (fF) |
|---|---|
| tp / tn | 24.5 / 24.4 |
| cp / cn | 45.8 / 45.3 |
| tail | 72.1 |

These are sums of the capacitors on each net in the netlist of `signoff extract` on commit 49611eb. About
2,270 um2 of each collector net is the TopMetal1 of the capacitors' top plates. Those plates lie over their
own Metal5 bottom plates, so we expect the extraction to be pessimistic there, but this was not checked.

### Extracted against schematic

Every bench of the loop simulates the extracted core: Magic's capacitance-only netlist through `signoff
extract`, with its parallel fingers merged back into devices with `m` by `layout/merge_parallel.py` (`make
extract`). Magic writes each finger as its own device, 466 in all, which made every transient about ten
times slower, and the merged netlist simulates the same circuit (`doc/notes/layout-extraction-cost.md`).
The schematic's MOS lines take pre_layout=0 and the drawn junction areas, as the extraction does, so the
two netlists differ only by the extracted wiring capacitance.

Bench `tank` of the analog configuration runs the core in its coil and choke, with the well and route
estimates of `vco.sp` and the estimated divq and pkdet input loads, at the corner's centre band, tail code 5 and base bias 1.29 V. It reads the frequency
at vc 0.9 V, the amplitude (half the peak-to-peak of tp - tn from 1.5 to 3 ns) and K_v between vc 0.8 and
1.0 V.

| corner | band | f, schematic | f, extracted | amplitude, schematic | amplitude, extracted | K_v, schematic | K_v, extracted |
|---|---|---|---|---|---|---|---|
| typ, 27 C | 6 | 17.226 GHz | 15.947 GHz | 0.936 V | 0.820 V | 582 MHz/V | 370 MHz/V |
| slow, 125 C | 2 | 17.559 GHz | 15.930 GHz | 0.933 V | 0.771 V | 666 MHz/V | 436 MHz/V |
| fast, -40 C | 11 | 16.929 GHz | 16.023 GHz | 0.919 V | 0.850 V | 524 MHz/V | 336 MHz/V |

The extracted figures are from `signoff sim signoff/vco_core.toml tank` and the schematic ones from the
same with `--schematic`, both on commit b5ac024 (0.381 nH coil, route estimates in the deck). The extracted
wiring lowers the frequency by 5.4 to 9.3 %, the amplitude by 7 to 17 % and K_v by 35 to 36 %. The wiring on the bases and collectors does most of it: 10 fF on each base moved the frequency by
about -174 MHz, and on each collector by -31 MHz, in earlier hand runs of this deck at typ.

Before the schematic took pre_layout=0, the kit's default added about 92 fF of fixed collector load to it,
which kept its swing small, and the benches ran both netlists at tail code 8. The extracted core then
swung about 25 % more than the schematic and its K_v read about half, because K_v falls as the swing
grows. With pre_layout=0 on both and one tail code, the gap is the wiring alone.

At tail code 7 the extracted core reached 1.0 V at typ, but at fast its swing made the pair's
collector-base junction conduct, vbase then pushed the frequency by about 1 GHz/V and the jitter
estimate rose to 4.7 ps there. Tail code 5 keeps the fast corner out of that
(`doc/notes/vco-tail-code-lit.md`).

### Checks

The kit's KLayout deck finds no error (through signoff, without density and antenna rules), and LVS matches
the extracted netlist to the schematic in `signoff run signoff/vco_core.toml`. The ten n-well estimates
left the cell for `vco.sp`, where a subcircuit reaches the wells by their names inside the core. The kit's
Magic extraction rules give n-well no capacitance (their n-well values are marked as still to be done), so
the estimates stand beside the extracted core too. The extraction puts only 7 to 12.5 fF of wiring on
each well.

The routes that leave the cell are estimated in `vco.sp` too, in subcircuit `vco_routes`, so every deck
that holds the VCO carries them. They are tp and tn to the coil below the core (140 um of TopMetal2, 9.6 fF
each and 1.6 fF between them, with 1.4 fF a side for the pkdet tap) and cp and cn to divq and the choke
beside the right edge (206 um of Metal3, 15.4 fF each). The tuning table and the tank bench's figures
above include them (note "VCO: route loads outside the core").

The pair's Nx = 4 devices are each drawn as four of the kit's Nx = 1 cells side by side, and the
extraction merges them back into one npn13G2 with Nx = 4.

The configuration's planted slip (`tests/faults/bank_gate_unwired.patch`) drops the Metal1 jog from the
switches' gate bar to their stub. Every switch gate then floats, and the deck catches the stub's lone
Metal1 landing (M1.d).

## Design history

The first loop's varactor (one thick pMOS slice with its gate at vctrl and a thin nMOS slice near 0.6 V)
gave 188 to 807 MHz/V over band 7 at typ in 0.1 V steps. Three staggered arrangements failed before this
one, and each has a note:

- slices coupled at their gates: the coupling caps count in the port, so K_v halved
  ("vco varactor slices coupled at the gates");
- wells coupled, all slices at L = 0.13 um: too much fixed capacitance, 187 to 452 MHz/V
  ("vco varactor of short thin slices");
- the top slice with its well at vdd and no clamp: 1.63 V on its gate at fast with vc 0.4 V and about
  2.0 V with vc at 0 V ("vco top slice oxide stress").

Every well on the bias block's 1.65 V reference cut the pushing to +16 MHz/V at typ but left the top of
the window with 286 MHz/V against a peak of 719 (span 2.51), and a wider slice 1 did not mend it, so
slice 1's well stayed on vdd ("vco varactor wells on a fixed reference").
