# lanebuf

lanebuf is a two-stage HBT CML buffer from divq's I or Q output to four lane inputs. Each output leg carries
four 15 fF lane inputs and 30 fF of route (90 fF).

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.8 V, 0 V |
| inp, inn | input | divq output, 1.62 V common mode, about 0.36 V a leg |
| outp, outn | output | lane clock, 8 GHz |

## Stages

The first stage is a single-emitter npn13G2 pair at 1.25 mA into 224 ohm rppd loads. Its loads hang from a
shared 32 ohm rppd, which lowers the second stage's base level by 40 mV. This splits the forward
base-collector bias between the two stages (0.44 V in the first and 0.41 V in the output stage at fast, 1.89 V, 125 C, and 0.45 V at fast, -40 C).

The output stage is an Nx=2 npn13G2 pair at 4 mA into 90 ohm rppd loads, so the 90 fF lane load gives a time
constant of about 10 ps against the 62.5 ps half period. The tails are nMOS mirror units (10 um / 0.2 um) fed
by a 5 kohm rppd from vdd with 0.25 mA.

| item | value |
|---|---|
| current, typ | 5.40 mA |
| transistors | 4 npn13G2, 3 nMOS |
| output common mode, typ | 1.62 V (1.55 V at slow) |
| output swing a leg, typ | 0.366 V peak to peak (0.322 V at slow) |
| output range, typ | 1.44 to 1.80 V |

The differential outputs have 50.00 % duty at typ and slow. A single leg against its own mean reads 51.0 to
51.1 %, because the rising edge through the load resistor is slower than the falling edge through the
transistor. The full results are in the divq notes, from the same testbench.
