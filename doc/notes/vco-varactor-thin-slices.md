# vco varactor of short thin slices

With the wells coupled to the collectors, a varactor of four thin pMOS slices at L = 0.13 um (62, 43, 42
and 42 fingers with wells at vdd, 0.769, 0.584 and 0.405 vdd) tuned band 7 at typ from 15.39 to 15.70 GHz.
Local K_v ran from 187 to 452 MHz/V with a span of 2.42 (bare VCO, vbase 1.29 V, 160 uA).

At L = 0.13 um the lv pMOS moves only from 5.1 to 3.4 fF a finger over its step, so most of each slice is
fixed capacitance. That capacitance pulled the band down by 400 MHz and compressed the slices' share of
the collector. Its step is also narrow (about 0.45 V), so four slices left a ripple.

The lower slices are now L = 0.3 um (10.3 to 4.4 fF a finger, a wider step), which gave 460 to 670 MHz/V
with four slices. The short device is kept for the top slice, where its Q above 20 and the sharp upper
edge of its step help most.
