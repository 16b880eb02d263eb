# Bias: the bias block's share of the jitter

What failed: with vbase and vwell behind 4 kHz filters, the bias block's share of the random jitter still
read 0.336, 0.423 and 0.523 ps at typ, slow and fast (model bench in the clean-clone CI run of df9245f,
totals 0.369, 0.483 and 0.535 ps; an estimate from `.noise` and the impulse sensitivity function), against
the plan's 60 fs line for bias and DACs. Split by path from that run's `jitter.json` (a hand script over the
bench's own spectra and sensitivities): the VCO's tail current gave 0.328 and 0.414 ps at typ and slow,
vwell 0.071 and 0.078, vbase 0.018 and 0.041. Near the LiT optimum the frequency moves with the tail
current by about -40 to -69 GHz/A, so the tail carried most of it.

Cause: the tail DAC's units took their gates straight from the bandgap core's g, so the core amplifier's
four devices and its R2 halves (about 90 % of the tail current's noise at 1 MHz at fast, hand `.noise` of
the bias deck with the VCO's tail mirror) reached itail; the VCO's own 260 kHz gate filter passed them in
the loop's band, and its 50 kohm rppd added its own thermal noise. vwell and vbase carry the thermal noise
of their buffers' pairs and mirror loads, and vwell's amplifier also passed the core's noise through its
tail current, which it takes from nb.

The project row `jitter_bias` (model bench, at most 0.06 ps) now judges the share at every corner, in
place of the free-text pending entry.

## Attempts

1. **Tail DAC gate filter** (`spice/bias.sp`). The units' gates sit on gt: g behind 200 kohm of rhigh and
   10 pF to vdd (80 kHz), bypassed by a small pMOS while quiet is low, and parked at vdd with the block off.
   Hand `.noise` at fast, code 5 and tail code 8, tail current at 1 MHz: 1.82e-9 to 5.2e-10 A/rtHz; the
   vco_core filter's 50 kohm then gave 84 % of what was left. A 2 Mohm first choice (8 kHz) left the tail
   current 0.3 % off its settled value 8 us after a 50 mV supply step, while the core's loop moved g
   (bias_itail_supply 5.95 %/V at slow against at most 1), so the pole went to 80 kHz (0.46 %/V). The
   bias bench's code steps and supply rows hold at every corner. The same filter cuts the tail current's
   1 MHz transfer from vdd from 1.6e-3 to 1.7e-4 A/V (hand AC at fast).
2. **vwell and vbase amplifiers.** vwell's amplifier takes nb through its own 200 kohm and 5 pF (its tail
   current's noise reached the single-ended output, -2.1 dB of vwell's noise at 1 MHz when held clean), and
   the cap across the divider's upper leg is 20 pF (gain near 1 from 160 kHz). vwell's noise at 1 MHz at
   typ: 2.76e-8 to 1.87e-8 V/rtHz. vbase's pair is four times wider (40/1 um, two fingers) for the gm of
   weak inversion, with 9 pF of Miller cap to hold its phase margin: 2.72e-8 to 2.09e-8 V/rtHz at slow,
   code 13. Tried and not kept: a 40 uA tail for vwell's pair (1.54e-8, but bias_well_supply read -0.056
   to -0.06 V/V at slow against at most 0.02, with a 25 or 50 kohm divider and with an output device twice
   as wide), and the Miller cap of vwell's amplifier returned to vdd for its 1 MHz supply rejection (0.051 to 0.013 V/V,
   but the loop's phase margin went to -13 to -26 deg at typ and fast, from a loop-gain run broken at the
   inverting input; doc/notes/vco-pushing-1mhz.md).
3. **VCO tail filter with a bypass** (`spice/vco_core.sp`, `layout/vco_core.py`,
   doc/notes/vco-tail-filter-bypass.md). The filter resistor is 510 to 580 kohm of rhigh, the pole 20 to
   29 kHz, and a switch that quiet controls shorts it from enable until the calibration ends.

Result of the three: the model bench at fast on the working tree after them (not a CI run) reads the bias
share at 0.075 ps (tail 0.056, vwell 0.048, vbase 0.013 by the same split) and the total jitter at 0.134
ps against 0.535. Of the tail part, 72 % lies between 100 kHz and 3 MHz, below the loop's bandwidth and
above the new filter's pole, where the filter resistor's thermal noise and the x48 copy's own channel noise
remain; of vwell's part, 72 % lies between 3 and 30 MHz, the amplifier's own noise.

## Open

`jitter_bias` stands in `signoff/pending` after these three attempts. The levers left: a larger filter
cap in vco_core or a tail copy at a larger overdrive (lower gm/I, so the gate's noise moves less current),
and a vwell buffer with a lower-noise input stage that keeps its gain at 1.71 V.
