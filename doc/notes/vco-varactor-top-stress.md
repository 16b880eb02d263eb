# vco top slice oxide stress

Local K_v at the top of the window needs a slice whose step lies near 1.3 V at slow, where vdd is 1.71 V.
A thick pMOS with its well at vdd steps near vdd less 0.75 V and is flat above 1.25 V at slow. Only the
thin pMOS, whose step lies near vdd less 0.5 V, reaches the top. With that slice's well at vdd the span
over band 7 was 1.36 to 1.55 at typ, slow and fast, but its gate-to-well voltage at fast, vc 0.4 V,
reached 1.63 V with the swing. Coupling the slice at 1.5 times its capacitance instead of four brought this
to 1.56 V for more fixed capacitance. Neither holds when a loop that cannot lock drives vc to 0 V, where
the slice would see vdd plus the swing, about 2.0 V.

A slice that steps at the top needs a reference about 0.5 V above the top, and a thin gate at vctrl sees
all of it once vctrl falls. We estimated the thick alternative from the small-signal C-V only (not run in
the oscillator): a thick pMOS in accumulation, gate at vdd and well at vctrl, needs about 220 fingers a
side at Q 2 to 5, about five times the varactor loss of the first loop.

We kept the thin slices and clamp their wells. Each well of the upper three slices is fed through 200
kohm, and a thick pMOS (1/0.5 um, source on the well, gate on the varactor gate node, bulk at vdd, drain at
vss) pulls the well down to about 1.1 V above vctrl. Above its slice's step the clamp is off. At fast and
125 C with the strongest codes (vbase 1.5 V, 230 uA) on band 0 the largest thin-oxide gate-to-well
voltage is now 1.40 V, on the unclamped slice at 0.658 vdd with vc at 0 V.
