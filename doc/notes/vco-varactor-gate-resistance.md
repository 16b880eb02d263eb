# vco varactor Q near one

The first varactor was one sg13_lv_nmos with rfmode=1, 54 um wide in 18 fingers. In the oscillator it tuned
only 150 MHz over the window, and the amplitude doubled from one end of the window to the other. At 16 GHz
its Q was 0.6 to 3.

The kit's RF card adds a gate resistance offset and bulk and well resistances that do not fall with the
finger count (the bulk term even grows with ng/w). A wide multi-finger device therefore looks like a
capacitor behind tens of ohms.

We build every varactor from single-finger units (ng = 1) repeated with m. The same area then shows Q of 20
to 40 for the thin-oxide nMOS at L = 0.13 um and 5 to 20 at L = 0.3 um.
