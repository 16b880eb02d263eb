# vco

The VCO is an npn13G2 LiT pair (B. Sadhu et al., "A Linearized, Low-Phase-Noise VCO-Based 25-GHz PLL With
Autonomic Biasing", IEEE J. Solid-State Circuits, 2013, Section II). The bases are the tank nodes tp/tn. Each
collector is coupled to the opposite base by Cc (about 470 fF) and to vss by Cd (about 430 fF). With the
varactors, the divq load and the choke's susceptance, the collector carries about 1.2 Cc at 16 GHz, so
k = (Cc + Cd)/Cc is 2.2 at mid window and runs from 2.3 to 2.1 over it. The emitters share a tail made by a
x40 nMOS mirror of the current entering itail.

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.8 V, 0 V |
| vddl | supply | 1.2 V, bank drivers only |
| tp, tn | tank | bases, DC = vbase |
| cp, cn | output | collectors, DC = vdd less about 10 mV |
| vctrl | input | 0.4 to 1.4 V, frequency rises with it |
| vbase | input | coil centre tap, 1.05 to 1.50 V, not used inside vco_core |
| itail | input | current in, 160 uA at it = 8 gives a 6.4 mA tail |
| band3..band0 | input | 1.2 V CMOS, frequency falls as the code rises |

vco.sp holds vco_core with the coil (a = tp, b = tn, ct = vbase) and the choke (a = cp, b = cn, ct = vdd).
The coil is 0.45 nH differential with a series loss per half of omega L / coil_q at 16 GHz and 10 fF to
ground at each end. The choke is 4 nH differential with Q about 8 and 3 ohm of DC resistance per half. Its
resonance with the collector capacitance lies near 4 GHz, and the tank coil shorts the bases there.

## Band bank

Each bit has two cap_cmim units, one from each tank node, joined by a thin-oxide nMOS switch (13 fF and
14 um per unit, L = 0.13 um, Q about 33). The switch gates are driven between vss and vddl by two kit
inverters. A gate at vdd would put 1.8 V on a thin-oxide gate over the grounded substrate, and a thick-oxide
switch has several times the on-resistance for its off capacitance. A 25/35 kohm divider from the inverted
bit biases both switch nodes at 0 V when on and at 0.7 V when off, through 20 kohm each. In the runs at fast
and 125 C an off node stayed between 0.33 and 1.37 V, which keeps the switch off and every terminal pair
under 1.65 V.

## Varactors

Two slices are AC-coupled across the collectors. The main slice is a thick-oxide pMOS (56 x 2/0.45 um a
side) with source, drain and well at vdd and its gate at vctrl through 1 kohm. Its capacitance falls almost
linearly from 0.6 to 1.3 V of vctrl. The low slice is a thin-oxide nMOS (8 x 2/0.3 um a side, rfmode=1) with
its gate at 0.6 vdd and source/drain at vctrl through 500 ohm, which adds gain between 0.4 and 0.8 V. Every
varactor is built from single-finger units with m, because the kit's RF gate and bulk resistances do not
scale down with ng.

The gate nodes and their coupling capacitors load vctrl, and that load is part of the loop filter. The
first cut isolated the gates by 20 kohm, which put a pole at 5.8 MHz inside the loop. At 1 kohm the port
reads as one capacitor behind one resistor (`benches/vco_port.sp`, typ, band 7, vctrl 0.9 V, schematic):

| isolation | C at 1 MHz | pole | equivalent series R |
|---|---|---|---|
| 20 kohm (first cut) | 2.93 pF | 5.8 MHz | |
| 1 kohm, 500 ohm for the low slice | 3.02 pF | 110 MHz | 482 ohm |

The lower isolation costs a few percent of tank amplitude (band 7 at 0.9 V: 0.74 to 0.72 V).

## Results

Bench `vco_tune`, typ (tt, 1.80/1.20 V, 27 C, coil_q 11), vbase 1.29 V, 160 uA into itail, divq and pkdet
loads estimated as 20 fF and 5 fF cap_cmim. Amplitudes are differential peak values at vctrl 0.9 V.

| band | f at 0.4 V | f at 0.9 V | f at 1.4 V | K_v 0.4-0.9 | K_v 0.9-1.4 | tank | collector |
|---|---|---|---|---|---|---|---|
| 0 | 16.956 | 17.241 | 17.535 | 570 | 588 | 0.87 | 0.39 |
| 5 | 16.094 | 16.342 | 16.624 | 496 | 564 | 0.76 | 0.34 |
| 6 | 15.930 | 16.170 | 16.450 | 480 | 560 | 0.74 | 0.33 |
| 7 | 15.786 | 16.020 | 16.296 | 468 | 552 | 0.72 | 0.33 |
| 8 | 15.633 | 15.861 | 16.134 | 456 | 546 | 0.70 | 0.32 |
| 15 | 14.691 | 14.882 | 15.124 | 382 | 484 | 0.60 | 0.28 |

Frequencies are in GHz, K_v in MHz/V and amplitudes in V.

- Range 14.69 to 17.54 GHz (17.7 %), mean band step 157 MHz, step from code 7 to 8 159 MHz, overlap of
  bands 7 and 8 348 MHz. The varactor spans 2.7 (band 15) to 3.6 (band 0) band steps.
- 16.0 GHz lies in band 7 at vctrl 0.9 V (16.020 GHz), which is the preset band at typ.
- vdd draws 6.8 mA (12.3 mW), including the 160 uA mirror input and 18 uA of varactor bias. vddl draws 20 uA
  for each band bit that is off.
- Mean V_CE of the pair is 1.18 V. At vbase 1.05 V, fast, 125 C and vdd 1.89 V it is 1.32 V, with a peak of
  1.56 V.
- The bench takes 46 s of CPU, and a 2 ns transient of the VCO alone takes 1.5 s.

The two-segment slopes hide the window's edges. Measured in 0.1 V steps on band 7 with the first cut's 20 kohm
isolation, K_v stays between 400 and
780 MHz/V from 0.5 to 1.3 V (500 to 640 MHz/V around 0.9 V) but falls to 220 MHz/V from 0.4 to 0.5 V and to
190 MHz/V from 1.3 to 1.4 V.

## Corners

The corner runs below are from the first cut, with 20 kohm of gate isolation.

| corner | f_low | f_high | band 0 at 0.9 V | band 15 at 0.9 V | band step | K_v band 7 |
|---|---|---|---|---|---|---|
| slow, 125 C | 13.971 | 16.754 | 16.544 | 14.162 | 159 | 394 to 470 |
| fast, -40 C | 15.463 | 18.281 | 17.925 | 15.636 | 153 | 418 to 654 |

Both corners cover 15.6 to 16.4 GHz. The thinnest margin is at the low end of fast, where only band 15
below vctrl 0.9 V reaches 15.6 GHz. At the strongest codes (vbase 1.5 V, 230 uA) at fast and 125 C the
base-collector junction reaches +0.7 V at its peak, so the pair runs into saturation there.
