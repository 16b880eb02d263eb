# Bias: filtering the core's gate line

The bandgap core's noise on g reaches the VCO through every current source of the block. In a trial
of the bias block, the DACs, the reference mirrors and the buffers' tails and pull-ups took their gate
from gf, which followed g through 50 kohm with 40 pF to vdd. A code step switches units at their drains,
so it never passed through the filter. Five attempts led there.

The trial was not taken into the design, and `spice/bias.sp` keeps the first bias. At slow and 125 C
vbase came within 1 % of its level 5.39 us after en (1.65 to 2.72 us at the other corners), longer than
the 3 us that the start-up gives the bias, and the loop benches' operating-point retry with 1e8 ohm
shunts read vbase up to 9 % high through the filter resistor (below), so `make fit` did not finish and
the table, predictor and jitter estimate could not be rerun on it.

- 500 kohm and 20 pF, with every bench's 1 Gohm shunt on each node. The shunts on the internal nodes of
  the 13 devices on gf drew about 14 nA through the resistor, so gf sat 7 mV below g and vbase and itail
  read 5 % high in the loop benches, while the bias bench (no shunt) did not. 1 mV on gf moves every
  current by about 0.7 %, so the resistor went down to 50 kohm (0.5 mV and 0.3 % with 25 kohm, about
  twice that now) and the capacitor up to 40 pF.
- A switch from g to gf through 10 kohm during the start-up. The 40 to 60 pF behind it slowed g, and the
  core took 2 us instead of 0.5 us to reach its current. The buffers, whose biases sat on gf, started
  later still. A copy of the g branch (xpdc and xngc, driven from y like xng) now charges gf, and the
  switches from g and from the copy only trim what is left.
- The copy first had its switch at the source of xngc and was cut by the same edge that opened the
  switches. The copy's diode left first while xngc still pulled, and gf fell by 35 mV at the edge. Its
  switch is now at the drain, and a low-threshold inverter on the timer node cuts it about 0.4 us after
  the switches open.
- With the timer at 0.8 us after the start-up flag falls, the switches opened at typ while g was still
  coming back from its undershoot, and gf kept a 10 mV error that its 4 us time constant carried into the
  calibration. The timer now runs 1.2 us, and the filter's time constant is 2.5 us.
- The copy cut at its drain made the VCO's frozen-point decks fail their operating point at 5 of 32
  points at fast (b12, vb 5) and at every retry setting, while the same deck with the first bias block
  passed all 32. Without the copy all 32 passed, but vbase then took 6.5 us to settle at typ. The copy
  is now cut at its gate (yc taken off y and pulled low) and gc is parked at vdd, which passed all 32.
  In the sweep that followed, b0 vb 0 at typ failed the same way, so the trial's frozen-point deck held the
  bias block's outputs at the loaded VCO's operating point, as the VCO bench does, instead of holding
  vbase against the buffer. That deck change went with the trial and is not in `model/noise.py`.

The base-bias buffer's divider was halved for its noise, but at slow and 125 C the 80 uA pull-up then
left the top code at 1.464 V, so the divider is back at 150 kohm and the pull-up is 100 uA (1.578 V).

Two side attempts were taken back. A 400 kohm filter on the well reference's set point, bypassed by the
same switches, left vwell 70 mV high for several microseconds after they opened, so it is 100 kohm
(160 kHz). Larger core amplifier devices (20u/4u pair, 8u/8u loads) halved the core's flicker on g at
10 kHz but slowed its start-up by about 0.5 us, and the loop suppresses that band anyway.

## Open: the bench's shunt retry and the filter resistor

The sweep of `make fit` (its fourth start, 13:57 UTC) stopped because vbase did not rise with the code
at fast (b12, it 8: 1.146, 1.406, 1.535, 1.632 and 1.606 V at vb 0, 5, 9, 12 and 15) and at slow. The
bias noise decks that read wrong had failed their operating point as written and passed with the loop
benches' retry setting of 1e8 ohm shunts, which the decks of a family then keep. Each shunt on an
internal node of the 20 devices on gf then draws about 10 nA, 190 nA through the 50 kohm, so gf sat
9.7 mV below g and vbase read 1.406 V at vb 5 against 1.294 V. The same deck with 1e12 ohm shunts reads
gf = g and vbase 1.294 V. The block is right and the retried bench is not, but every loop bench whose
operating point falls back to 1e8 ohm will show the same error, so the table and predictor were not
generated again. Either the bias decks must converge as written (the nodeset of their running state
helped at slow, vb 15), or the 1e8 ohm retry must be kept from decks that hold the bias block.
