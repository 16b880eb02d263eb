# pkdet

The peak detector turns the tank amplitude into a DC level and compares it, once a logic clock, with a threshold chosen by thr[4:0]. The logic finds the amplitude code by a binary search on thr. The front end runs on vdd, the threshold DAC and the comparator on vddl.

| port | direction | level |
|---|---|---|
| vdd, vddl, vss | supply | 1.8 V, 1.2 V, 0 V |
| tp, tn | input | VCO bases, DC 1.14 to 1.59 V, up to 0.8 V single-ended peak at 16 GHz |
| thr4 ... thr0 | input | 1.2 V CMOS, threshold code, MSB first |
| clk | input | 1.2 V CMOS logic clock, 62.5 MHz |
| cmp | output | vddl CMOS, 1 when the amplitude is above the threshold |

## Detector

Each base drives the gate of a thick-oxide nMOS follower through a 20 fF cap_cmim, and a 10 kohm rppd biases the gate at vb (about vdd - 0.25 V). The AC coupling makes the detector independent of the base bias, and the follower only ever sees vb plus the swing, which would exceed the thin-oxide rating. The two followers share a 100 fF hold node with a 5 uA sink, so the node rides on the larger of the two half-waves. A 30 kohm and 0.75 pF filter follows, about 30 ns with the follower's output resistance.

A dummy copy (followers with their gates on vb, same sink, hold and filter) gives the zero-amplitude level. Its offset and its drift with corner and temperature cancel against the detector's own.

Both filtered nodes are level-shifted by thin-oxide followers on vddl to about 0.31 V (pb and db), where a pMOS-input comparator works well and the DAC's sinks have headroom.

## Threshold

The DAC has binary sinks of 1 to 16 units of about 0.59 uA. Each bit steers its units either through a 17.9 kohm rppd into the comparator input pkb or straight into pb. The follower current does not change with the code, and neither does its gate-source drop. The threshold is therefore one 10.5 mV step a code, with code 0 one step below zero because one unit pulls the dummy input dbk down through an equal resistor. Both comparator inputs see the same resistor and 50 fF, so the comparator's kick is common mode.

## Comparator

A pMOS-input StrongARM latch evaluates while clk is high. Two inverters drive a nand2 SR latch, so cmp changes a few hundred ps after the rising clock edge and holds for the rest of the cycle (see pkdet-comparator-memory). The decision on a rising edge uses the code set on the previous edge.

## Results (typ, schematic)

All figures come from pkdet_typ: four instances, each driven by a differential 16 GHz sine on 1.3 V through 250 ohm per base, clk from a pulse source through 200 ohm, and thr set one code a logic cycle after 0.29 us. "Output" is the level-shifted detector output pb - db, averaged from 290 ns to 300 ns. Settling is the time at which the filtered output comes within 5 mV (half a step) of that value.

| amplitude at the source (diff. peak) | at the pins | output | settling | cmp at codes | amplitude code |
|---|---|---|---|---|---|
| 0.3 V | 0.293 V | 24.8 mV | 63 ns | 1 at 1 to 3, 0 at 4 | 3 |
| 0.6 V | 0.586 V | 92.5 mV | 112 ns | 1 at 8, 9, 0 at 10, 11 | 9 |
| 1.0 V | 0.976 V | 200.0 mV | 144 ns | 1 at 18, 19, 0 at 20, 21 | 19 |
| 1.4 V | 1.367 V | 315.1 mV | 163 ns | 1 at 28, 29, 0 at 30, 31 | 29 |

The amplitude code is the highest code with cmp = 1, which is what the binary search returns. The ideal mapping (0.2 V at code 0, 0.04 V a code) gives 2, 9, 19 and 29, so the measured mapping is one code high at 0.3 V and exact above 0.6 V. The detector compresses small amplitudes, and a linear DAC cannot follow that below about 0.4 V.

| figure | value |
|---|---|
| input capacitance at 16 GHz (tp, ac run) | 2.4 fF, with 12 kohm in parallel |
| threshold step | 10.5 mV a code |
| vdd current | 15.4 uA |
| vddl current, clock running | 42.7 uA |
| MOS devices | 62 instances, 120 transistors counting multipliers |
| testbench CPU time | 24.5 min |

## Crossings

One run each, outside CI, of a shortened copy of pkdet_typ with headers written for the crossing. The
copy keeps the 0.3 V and 1.4 V instances (the ends of the four), the AC run and every check of the full
bench, and starts the code sequence 96 ns earlier (threshold codes from 193.3 ns, the settled output
averaged from 194 to 204 ns, stop at 284 ns). At typ it reproduces the full bench within 2 mV and with the
same codes, and it took 10 to 12 CPU minutes against 24.5.

| crossing | 0.3 V: output, settling, code | 1.4 V: output, settling, code | vdd, vddl current |
|---|---|---|---|
| typ (shortened copy) | 24.8 mV, 62 ns, 3 | 313.4 mV, 151 ns, 29 | 15.4, 42.6 uA |
| slow, -40 C | 31.6 mV, 82 ns, 4 or more | 336.7 mV, 164 ns, 31 (top code) | 12.7, 31.7 uA |
| fast, 125 C, 1.71/1.14 V | 17.7 mV, 47 ns, 2 | 280.4 mV, 140 ns, 27 or less | 16.1, 46.7 uA |
| typ, passives wcs | 25.8 mV, 76 ns, 3 | 319.4 mV, 165 ns, 29 | 14.2, 39.7 uA |
| typ, passives bcs | 23.4 mV, 50 ns, 3 | 305.2 mV, 131 ns, 29 | 16.9, 46.0 uA |

The code is the highest of the four judged codes with cmp = 1, so "4 or more" and "27 or less" mean that all
four decisions came out 1 or 0. Every crossing settles within 165 ns and decides monotonically. The
detector's output moves by -10 % to +7 % between the transistor crossings, so the amplitude code of a
given swing moves by up to two or three codes, and at slow and -40 C a 1.4 V swing reads at the top code.
The passives crossings do not move the codes. We have not changed the block for this, because the
predictor's coefficients are fitted over corners. The fit must see the code's spread, and at slow and
cold a 1.4 V swing and any larger one read the same code.
