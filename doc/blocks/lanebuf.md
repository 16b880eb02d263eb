# lanebuf

lanebuf is a one-stage HBT CML buffer from divq's I or Q output to four lane inputs. Each output leg carries
four 15 fF lane inputs and 30 fF of route (90 fF).

| port | direction | level |
|---|---|---|
| vdd, vss | supply | 1.8 V, 0 V |
| inp, inn | input | divq output, about 1.62 V common mode at typ, 0.3 V a leg at 8 GHz |
| outp, outn | output | lane clock, 8 GHz |

## Stage

The input reaches the pair's bases through 150 fF cap_cmim, and 4.9 kohm rppd return each base to a tap
0.45 V below vdd. The tap is the upper part of the reference string (3.7 and 6.2 kohm into a half mirror
unit, 0.125 mA), decoupled by 300 fF. The bases therefore sit below the collectors at every corner, and one
stage switches the lane load from divq's swing. The coupling's corner lies near 0.2 GHz.

The pair is two single-emitter npn13G2 units a side at 2.5 mA (typ) into 158 ohm rppd loads. The lane load
gives a time constant of about 16 ps against the 62.5 ps half period. The tail is an nMOS mirror of 8.8 units
(10 um by 0.2 um for 0.25 mA each).

| item | value |
|---|---|
| transistors | 4 npn13G2, 2 nMOS |
| current | 2.39 mA at typ, 1.93 mA at slow, 2.96 mA at fast |
| output swing a leg | 0.363 V at typ, 0.294 V at slow, 0.421 V at fast (smallest of the four legs) |

## Delay and duty under mismatch

The kit draws an HBT's area once an instance, with a sigma of 10 % at any Nx. A unit's area moves its
junction capacitance, and capacitance on one leg of a node that charges through a load resistor delays the
edges of that node, so it moves I against Q. The same area moves the unit's Vbe, which offsets the pair and
moves the duty cycle but not the mean of the two edges. More units a side lower the offset and raise the
sum of the units' capacitance errors. Two units a side are the balance we kept.

On the nominal slow netlist (hand runs of the quad bench's deck, one unit's Nx 10 % larger) one unit moves I
against Q by 0.07 deg and the duty cycle by 0.24 %. Over both buffers the units give about 0.21 deg a sigma of I-Q phase, against
0.61 and 0.47 deg for the first and output stages of the two-stage buffer that this one replaced (four
units a side in each stage, doc/notes/divq-quadrature-mismatch.md).

## Results

The figures come from the quad bench with divq driven by the transistor VCO (extracted core with its route
estimates) at the band nearest 16 GHz. The nominal columns are hand runs of the bench's deck on this sizing,
and the slow column with mismatch is `signoff sim signoff/goulitclock.toml quad quad2 --corner slow`, both
draws of 20 samples.

| figure | typ | slow | fast | slow, 40 samples |
|---|---|---|---|---|
| lane duty cycle, lowest and highest (%) | 49.98, 50.02 | 49.96, 50.04 | 49.99, 50.01 | 48.52, 51.48 |
| quadrature error at the lanes (deg) | 0.104 | 0.162 | 0.069 | 0.025 to 1.951 |
| lane common mode (V) | 1.62 | 1.55 | 1.69 | |

Against the two-stage buffer, each buffer draws 2.0 mA less at typ, and the saving pays for the stronger
clock buffer in divq.
