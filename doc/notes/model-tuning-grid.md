# Model: tuning table on the extracted core

What failed: on the extracted core the model bench read a least K_v of 111 MHz/V at fast (band 8, vc
1.05 V), where bench `vcogain` read no step under 252 MHz/V, and with it a bandwidth of 1.47 MHz.

Cause: the table took the centre band on a 0.25 V grid and joined the points by a cubic. The extracted
core's varactor slices step more sharply than the schematic's, so the cubic through 0.25 V points dipped
between them. With a 0.1 V grid a second fault showed: every other band is fitted as a + s shape(vc), and
the table then replaced the fit by the measured value at the grid voltages where the band was measured.
Band 8's point at 0.9 V lay 30 MHz off its fit, so the curve kinked there and read 522 MHz/V on one side
and 54 on the other.

Fix: the centre band is read every 0.1 V (`TUNING_GRID` in `benches/model_compare.py`), and a band's
residual from its fit, in 1/f^2, is spread linearly between its measured points, so the table passes
through every measured point without a kink (`model/loop_fit.py`, test
`test_a_measured_point_off_the_fit_bends_the_band_without_a_kink`). The fit at fast then read 131 MHz/V at
band 8, vc 1.075 V, which was real: with the bias block in place, vbase rose with the swing there
(`vco-tail-code-lit.md`).
