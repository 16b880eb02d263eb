# cml2cmos: inverter front end too slow at the slow corner

The first netlist was the usual AC-coupled inverter, biased at its trip point through a large rppd feedback resistor, followed by two inverters on vddl. It worked at 5.1 GHz at typ but gave only 0.3 to 0.4 V of swing on the first inverter's output at the slow corner, and the TSPC clock never reached the rails.

The cause is the thin-oxide device at a gate bias of vddl/2. At 1.14 V the trip point sits less than 0.1 V above threshold (below it at ss and -40 C), and the inverter draws 6 to 25 uA. An AC analysis of this inverter, loaded by a copy of itself, gives a voltage gain of 1.0 at 5.1 GHz at slow and 125 C, and 0.76 at slow and -40 C. A 0.3 V CML swing therefore cannot be amplified to CMOS levels by inverters alone.

We put an npn13G2 differential pair on vdd ahead of the inverter. It is AC-coupled from the divider and carries 2.4 kohm loads, so about 1 V appears on the collector with a 25 ps time constant. That swing is coupled through 54 fF into one self-biased inverter (2/3.2 um) and a driver (3/4.8 um). The feedback resistor had to rise from 10 to 42 kohm, because 10 kohm fed back enough current to halve the inverter's output swing.

The converter now draws 0.58 mA from vdd and 0.19 mA from vddl at typ, against about 0.4 mA planned. Of the sizes tried, a tail of about 0.37 mA at slow (0.52 mA at typ) with the 2.4 kohm loads is the smallest that passes 5.1 GHz at slow and -40 C. A smaller tail with 3 kohm loads failed there, dividing by 12 instead of 8.
