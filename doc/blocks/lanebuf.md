# lanebuf

lanebuf is a two-stage HBT CML buffer from divq's I or Q output to four lane inputs. Each output leg carries
four 15 fF lane inputs and 30 fF of route (90 fF).

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.8 V, 0 V |
| inp, inn | input | divq output, about 1.62 V common mode at typ, 0.34 V a leg |
| outp, outn | output | lane clock, 8 GHz |

## Stages

The first stage is a pair of four single-emitter npn13G2 units a side at 1.25 mA into 224 ohm rppd loads.
Its loads hang from a shared 32 ohm rppd, which lowers the second stage's base level by 40 mV. This splits
the forward base-collector bias between the two stages (see the saturation note).

The output stage is a pair of four single-emitter units a side at 4 mA into 90 ohm rppd loads, so the 90 fF
lane load gives a time constant of about 10 ps against the 62.5 ps half period. The tails are nMOS mirror
units (10 um / 0.2 um) fed by a 5 kohm rppd from vdd with 0.25 mA.

Both stages are built from units because the kit draws an HBT's area mismatch once an instance, 10 % at any
Nx. With one device a side the duty cycle reached 46.6 % at slow (see the duty note). Four units a side
cut the duty-cycle shift of one 10 % unit from 0.78 % to 0.25 % in the first stage and from 0.62 % to
0.17 % in the output stage (quad bench, slow, nominal netlist with one unit changed).

| item | value |
|---|---|
| transistors | 16 npn13G2, 3 nMOS |
| current | 5.46 mA at typ, 4.54 mA at slow, 6.65 mA at fast |
| output swing a leg | 0.381 V at typ, 0.332 V at slow, 0.422 V at fast (smallest of the four legs) |

## Results

The figures are from the quad bench, with divq driven by the transistor VCO. The full table is in the divq
note, and the duty cycle is read on the differential lane outputs.

| figure | typ | slow | fast | slow, 20 samples |
|---|---|---|---|---|
| lane duty cycle, lowest and highest (%) | 49.96, 50.04 | 49.95, 50.05 | 49.97, 50.03 | 48.67, 51.33 |
| quadrature error added by the two buffers (deg) | 0.00 | 0.00 | 0.00 | -1.16 to +1.81 |
| lane common mode (V) | 1.62 | 1.55 | 1.69 | |

The duty cycle meets 48 to 52 % in every sample. Note that a single leg against its own mean reads
51.95 % at typ (quad_typ testbench, ideal 16 GHz sine behind 100 ohm), up from 51.07 % with one device a
side, because the rising edge through the load resistor now also charges four collectors. The lanes take
the clock differentially, and the rows are judged on the differential crossings. The buffers' delay mismatch is about half of the
quadrature error that misses its row (see the divq quadrature note). At the four crossings the lane duty
cycle stays within 49.95 to 50.05 % and the smallest swing is 0.312 V (slow, -40 C), as tabled in the divq
note.
