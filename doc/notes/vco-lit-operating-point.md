# VCO: the base-bias range and tail code at the LiT optimum

What failed: the calibration kept base-bias code 0 at tail code 5, where the extracted core swung 0.70 to
0.88 V differential peak with its collector-base junction at or below 0 V. The pair was current-limited,
so the LiT technique did nothing where the product ran, while the benches held code 8.

We swept vbase held below vdd by x on the extracted core (hand runs, the VCO's own phase noise at 10 MHz
from the ISF and `.noise`, band nearest 16 GHz, vc 0.9 V, the other bias outputs held at their operating
point; about 1.5 to 2.9 core-minutes a point, 237 in all):

- At tail codes 3 and 5 the noise still falls at x = 0.15 V at typ and slow, with the junction near
  0.4 V forward, so no range inside the LiT limit holds its minimum.
- At tail codes 8 and 11 the minimum is interior at every corner, with the junction 0.33 to 0.42 V
  forward there. The minimum moves to larger x with the tail current and with the corner's swing:
  x = 0.27, 0.375 and 0.44 V at slow, typ and fast for code 8, and 0.42, 0.55 and 0.62 V for code 11.
- The curve is steep toward small x, where the junction conducts and the swing stops growing (up to
  2.4 dB in 0.1 V), and shallow the other way (at most 0.25 dB in 0.05 V).
- Code 11 is 1.1 to 1.3 dB quieter than code 8, for 19 % more tail current.

Fix:

- The base-bias DAC spans x = 0.54 to 0.24 V in 20 mV steps (`spice/bias.sp`), which holds code 8's
  minimum at every corner with room at both ends.
- The operating table takes tail code 8 at every corner. The curve is within about 0.1 dB over three or
  four codes near its minimum at fast, and more base bias deepens K_v's dip at the top of the window
  (vcogain at fast read a span of 2.107 at code 6 and 1.770 at code 4), so each corner's code sits within
  one of the bench's best code on its flat, low side: 8 at typ, 13 at slow and 5 at fast. Tail code 10 at
  slow moved the optimum to code 9 but cut the reach to 2.47 steps against at least 2.5 (vcogain on
  d602ea7).
- The reset tail code of the logic is 8, the table's at typ.

Left open: near the LiT limit the frequency moves with the tail current by about -55 to -73 MHz/mA at
fast (sweep and model bench), so the tail mirror's noise, which its 260 kHz gate filter passes in the
loop's band, now sets most of the bias block's share of the jitter (0.51 ps at fast, model bench by hand
on the tree of 8959450, an estimate from the ISF and `.noise`).
