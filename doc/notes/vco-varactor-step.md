# vco tuning curve with a step

With a thin-oxide nMOS varactor whose gate sat at 1.35 V and whose source and drain followed vctrl, the
frequency moved 460 MHz between 0.7 and 1.0 V and little outside. Local K_v ran from 30 to 2100 MHz/V, although the slopes from 0.4 to 0.9 V and from 0.9 to 1.4 V looked acceptable.

The inversion step of this varactor is about 0.2 V wide and sits near the gate bias less 0.45 V, and the
body effect makes it steeper in vctrl. Staggered gate biases would spread it, but a step near 1.2 V needs a
gate near 1.65 V plus the collector swing, which the thin-oxide rating does not allow. A thick-oxide nMOS at
vdd put its step near 0.95 V, no higher.

A thick-oxide pMOS with source, drain and well at vdd and its gate at vctrl turns off as vctrl rises, so its
capacitance falls with the right sign and almost linearly from 0.6 to 1.3 V. We made it the main slice and
kept a small thin-oxide nMOS slice with its gate at 0.6 vdd for the bottom of the window. The two segment
slopes are now 468 and 538 MHz/V in band 7.
