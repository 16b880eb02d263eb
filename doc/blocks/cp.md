# cp

The pump holds two current-steering pumps on vdd, the proportional pump into vc and the integral pump
into vi, with a tenth of the current. Both are built alike. A thin-oxide nMOS source feeds a thin-oxide
nMOS pair for dn and another for up, and each pair is driven straight from the PFD at 1.2 V. The dn pair
sinks its current from vc through a thick-oxide nMOS cascode. The up pair sinks its current from the input
of a pMOS mirror, and the mirror sources it into vc through a thick-oxide pMOS cascode. The off side of
every pair goes through an equal cascode to vdd, so the source node does not move when the pair switches.
The sources draw their current at all times.

| port | direction | level |
|---|---|---|
| vdd, vddl, vss | supply | 1.8 V, 1.2 V, 0 V |
| up, upb, dn, dnb | input | 1.2 V complementary pairs from the PFD |
| iref | input | 20 uA into the pin, sunk by a diode-connected nMOS |
| icp1, icp0 | input | 1.2 V code, scales both pumps |
| en | input | 1.2 V, active high |
| vc, vi | output | proportional and integral pump outputs |

| icp1 icp0 | proportional | integral |
|---|---|---|
| 00 | 100 uA | 10 uA |
| 01 | 150 uA | 15 uA |
| 10 | 200 uA | 20 uA |
| 11 | 250 uA | 25 uA |

## Bias and codes

Each source is three segments of one unit (1 um / 1 um, a quarter of iref): a base of two quarters of the
full current, icp0 adds a quarter and icp1 adds two. The codes switch the segment gates between the
mirror gate and vss with thin nMOS devices at vddl levels, so they need no level shifter. Only en is
shifted to vdd (thick-oxide cross-coupled shifter) for the thick pMOS pull-ups that turn off the mirrors
and cascodes. The reference diode is 8 % narrower than four units, because the sources run at about
0.2 V drain voltage and the diode at 0.4 V.

The cascode gates are set by replica diodes at the output current density, each stacked on a 10 kohm
rppd carrying 20 uA. The mirrors and sources keep about 0.2 V across them, and because iref is a
bandgap voltage over an rppd, that drop does not move with the resistor corner. The mirror is a
wide-swing cascode mirror, so its input and output devices see the same drain voltage. Up and dn stay
within 3 % of each other from 0.4 to 1.4 V (DC, typ).

## Keep-alive

A quarter of the nominal current flows in the up mirror at all times and an equal cascoded sink takes it
back out of vc (and a tenth of that for vi). Without it the mirror turned off between pulses and its
current reached vc 400 ps late with a long tail (see the mirror speed note).

## Ratings

The thick-oxide cascodes hold every thin-oxide device below its rating with vc and vi at either rail.
The stress bench forces vc and vi to 0 V and to vdd at fast and 125 C (1.89 V), with up on, then dn on,
then the pump disabled.

## Results (schematic)

| figure | value | bench |
|---|---|---|
| static phase error, worst of 0.4, 0.9, 1.4 V | 27.2 ps (at 1.4 V) | pump_typ, typ |
| null offset at 0.4, 0.9, 1.4 V | -20.7, -2.4, +27.2 ps | pump_typ, typ |
| net charge per cycle at zero offset, vc and vi, 0.4 V | +3.92 fC, +0.40 fC | pump_typ, typ |
| net charge per cycle at zero offset, vc and vi, 0.9 V | +0.47 fC, +0.05 fC | pump_typ, typ |
| net charge per cycle at zero offset, vc and vi, 1.4 V | -5.45 fC, -0.52 fC | pump_typ, typ |
| vc ripple at lock, free, filter alone (no VCO port) | 10.0 mV pp | pump_typ, typ |
| vdd current at lock (iref not included) | 0.61 mA | pump_typ, typ |
| largest voltage between two terminals of a thin-oxide device | 1.32 V | cp_stress, fast at 125 C |

A positive null offset means ref must come before fb for zero net charge.
