# lanebuf

lanebuf is a two-stage HBT CML buffer from divq's I or Q output to four lane inputs. Each output leg carries
four 15 fF lane inputs and 30 fF of route (90 fF).

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.8 V, 0 V |
| inp, inn | input | divq output, about 1.62 V common mode at typ, 0.34 V a leg |
| outp, outn | output | lane clock, 8 GHz |

## Stages

The first stage is a pair of four single-emitter npn13G2 units a side at 1.6 mA into 130 ohm rppd loads, a
0.21 V swing that still switches the output stage. Its loads hang from a shared 25 ohm rppd, which lowers the
second stage's base level by 40 mV. This splits the forward base-collector bias between the two stages (see
the saturation note).

The output stage is a pair of four single-emitter units a side at 2.5 mA into 144 ohm rppd loads, so the lane
load gives a time constant of about 15 ps against the 62.5 ps half period. The tails are nMOS mirror units (10
um by 0.2 um for 0.25 mA) fed from a half unit (5 um) with 0.125 mA from an rppd to vdd.

Both stages are built from units because the kit draws an HBT's area mismatch once an instance, 10 % at any
Nx. With one device a side the duty cycle reached 46.6 % at slow (see the duty note).

| item | value |
|---|---|
| transistors | 16 npn13G2, 3 nMOS |
| current | 4.38 mA at typ, 3.64 mA at slow, 5.33 mA at fast |
| output swing a leg | 0.360 V at typ, 0.298 V at slow, 0.412 V at fast (smallest of the four legs) |

## Delay mismatch

The two buffers' delays differ under mismatch, and that difference adds to the quadrature error. A larger unit
adds junction capacitance to one leg of a node that charges through a load resistor, and so delays the edges
that charge that leg. The shift scales with the node's load resistance. We cut the first stage's load from 224
to 130 ohm and moved current from the output stage to the first stage, which keeps the power lower than
before. On the nominal slow netlist (hand runs of the quad bench, one unit 10 % larger) a unit moved I against
Q as follows:

| sizing | first-stage unit (deg) | output-stage unit (deg) |
|---|---|---|
| 224 ohm at 1.25 mA, output 4 mA into 90 ohm (before) | -0.176 | -0.16 |
| 175 ohm at 1.6 mA, output 3 mA into 120 ohm | -0.168 | -0.137 |
| 90 ohm at 1.6 mA, output 2.5 mA into 144 ohm | -0.149 | -0.109 |

About 0.07 deg of the first-stage figure appears already at divq's outputs, through the unit's base
capacitance on ip. The 90 ohm load left the output stage short of a full switch (0.27 V lane swing at slow)
and doubled the duty-cycle shift of an output-stage unit, so the present 130 ohm lies between the last two
rows and was not measured on its own. Emitter degeneration (25 to 100 ohm a unit) did not change the
sensitivities, and it was not kept.

## Results

The figures are from the quad bench, with divq driven by the transistor VCO, in runs recorded with commit
c04d592 on the VCO core's schematic. The full table is in the divq note, and the duty cycle is read on the
differential lane outputs. On the extracted core the quad bench read 48.92 to 51.08 % over its 20 samples
at slow (CI run of 419aafb).

| figure | typ | slow | fast | slow, 20 samples |
|---|---|---|---|---|
| lane duty cycle, lowest and highest (%) | 49.97, 50.03 | 49.96, 50.04 | 49.98, 50.02 | 48.715, 51.285 |
| quadrature error at the lanes (deg) | 0.056 | 0.056 | 0.043 | 0.0014 to 2.67 |
| lane common mode (V) | 1.62 | 1.55 | 1.69 | |

The duty cycle meets 48 to 52 % in every sample. At typ each buffer draws 4.38 mA, against 5.46 mA before, and
the saving pays for most of divq's clock buffer. At the three crossings in the divq note the lane duty cycle
stays within 49.97 to 50.03 % and the smallest swing is 0.287 V (slow, -40 C).
