# Replica amplifier bias at the top of the window

The first replica amplifier had 2 um by 1 um thick pMOS diodes on its nMOS pair. At 7.5 uA they needed
about 1.35 V of gate drive, so at vc 1.4 V the pair's drains sat 0.1 V above its sources and the pair was
in triode. The amplifier's gain collapsed there, the trim did not move, and raising the trim range or the
tail currents changed the null offset by less than 2 ps. The diodes and mirrors are now 10 um by 1 um and
the pairs 20 um by 1 um, which leaves the pair about 0.3 V at 1.4 V on the pump bench at slow.
