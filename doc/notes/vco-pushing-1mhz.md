# VCO: pushing by a 1 MHz supply ripple

What failed: the vcogain bench's estimate of the pushing by a 1 MHz ripple on vdd or vddl read 0.256,
0.199 and 0.433 of K_v at typ, slow and fast in the clean-clone CI run of df9245f, against at most 0.1
(row vco_pushing_1mhz). The estimate takes the AC transfer at 1 MHz from each supply to vbase, the VCO's
tail gate, vwell and the VCO's own supply pins, with the tank at its DC point, times the frequency's DC
sensitivity to each with the bias outputs held, at vc 0.9 and 1.4 V.

Cause: at fast and vc 1.4 V, a hand run of the bench put most of it on the tail gate (about 0.017 V/V from
vdd at 1 MHz against 0.003 at DC, at about -4.3 GHz/V) and on vwell (about 0.1 V/V, at 280 to 380 MHz/V);
vbase and the collectors' supply largely cancel.

## Attempts

1. **Tail DAC gate filter** (`spice/bias.sp`, doc/notes/bias-noise-share.md). The DAC's units take their
   gates from gt, g behind 200 kohm and 10 pF to vdd, so their gate-source voltage holds to vdd at 1 MHz.
   Hand AC of the bias block with the VCO's tail mirror at fast: the tail current's transfer from vdd at
   1 MHz fell from 1.6e-3 to 1.7e-4 A/V. The tail gate's transfer in the bench stayed near 0.016 V/V at
   fast, because most of it comes from the tail node itself: the pair's emitters follow vbase, which
   follows vdd, and reach the gate through the x48 copy's drain-gate capacitance against the filter's
   12 pF. The VCO's slower tail filter (doc/notes/vco-tail-filter-bypass.md) does not change that path.
2. **vwell amplifier** (`spice/bias.sp`): its tail current behind its own filter and a 20 pF cap across
   the divider's upper leg. Hand AC at fast: vwell's transfer from vdd at 1 MHz 0.051 to 0.038 V/V; the
   bench reads 0.039 in the VCO with its bias.
3. **vwell's Miller capacitor to vdd**, so that the output device's gate follows vdd at 1 MHz: 0.051 to
   0.013 V/V in the same hand AC, but a loop-gain run broken at the amplifier's inverting input gave a
   phase margin of -13 to -26 deg at typ and fast (17 to 59 deg at slow), also with 20 pF more on vwell
   or a larger or smaller Miller capacitor, so it was not kept.

Result: the vcogain bench at fast on the working tree after attempts 1 and 2 (not a CI run) reads 0.166
of K_v (47.8 MHz/V against 288 MHz/V, vdd at vc 1.4 V). The figures at every corner from the next CI run
are in `signoff/pending`.

## Open

The row stands in `signoff/pending`. The levers left: a larger tail gate capacitance against the copy's
drain-gate capacitance (vco_core), and a vwell buffer whose output device's gate follows vdd at 1 MHz while
its loop stays stable (a compensation through a cascode instead of straight to the output).
