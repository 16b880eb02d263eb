# vco varactor slices coupled at the gates

The first staggered varactor kept the old arrangement: each slice's gate coupled to a collector by its own
cap_cmim and fed from vctrl through 1 kohm, and the slices' wells on taps of an rppd ladder. Two thick pMOS
slices (28 fingers with wells at 0.949 vdd, 33 at 0.716 vdd) and one thin slice (53 fingers at vdd) were
sized from the devices' small-signal C-V. In the oscillator (band 7, typ, vbase 1.29 V, 160 uA, bare VCO
with the divq and pkdet load estimates) local K_v ran from 217 to 426 MHz/V, half of what the C-V predicted.
Four thin slices alone gave 100 to 273 MHz/V.

The coupling caps sit between the gates and the collectors, which are an AC ground at loop frequencies, so
they are part of the control port. With the port held near 3 pF they cannot grow, and a slice's share of
the collector capacitance falls as (Cc / (Cc + Cv))^2 as the slices widen. Staggered slices need more total
varactor than one slice with a single step, so this arrangement tops out near half the K_v the loop wants.

We now couple the wells to the collectors and join every gate on one node at vctrl, which the two sides
hold as a virtual ground. The coupling caps no longer load the port and are sized at four times their
slice.
