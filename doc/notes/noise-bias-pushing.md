# VCO phase noise set by the bias block's outputs

The first phase-noise table counted the tank's own white noise only and ran from -101 to -111 dBc/Hz
at 1 MHz. The jitter estimate at typ then showed the bias path 14 dB above it: the free-running VCO read about
-92 dBc/Hz at 1 MHz once the noise of vbase and of the tail current was turned into frequency noise by the
measured pushing. The tail current carried 2.8 nA/rtHz at 1 MHz (typ, band 7, vb 5, it 6, recorded with
commit e9b6c76), led by the bandgap core's amplifier pair and loads (xp0a, xp0b, xn0a, xn0b) and the R2
resistors, whose noise sits on the gate line g that every current source of the block shares. The same
core sets the pumps' noise through iref.

## After the tail filter and the larger swing

The x48 tail mirror now has its gate behind 50 kohm and 12 pF, and the swing reaches the LiT limit at the
top base-bias codes. The sweep of `make fit` committed with 07a972b (40 points on the schematic VCO core at
tail codes 8 and 12, `build/noise/fit/points.csv`) gives at 1 MHz:

| noise at 1 MHz | typ | slow | fast |
|---|---|---|---|
| tail current | 0.93 to 1.23 nA/rtHz | 0.51 to 0.64 nA/rtHz | 1.44 to 1.91 nA/rtHz |
| vbase | 0.48 to 0.61 uV/rtHz | 0.17 to 0.33 uV/rtHz | 0.61 to 0.83 uV/rtHz |
| vwell | 57 nV/rtHz | 33 nV/rtHz | 80 nV/rtHz |

The filter took the tail from 2.8 to about 1 nA/rtHz at typ, and what is left is mostly the filter
resistor's own noise. vbase now sets the bias part, for two reasons:

- vbase carries the core's noise on g through the base-bias DAC's 20 kohm and the buffer's gain of 3.
  The DAC's settling must fit a calibration step, so vd cannot be filtered.
- Near the LiT limit the frequency bends with vbase. At typ, band 7, it 8 the frequency reads 15.997,
  16.000, 15.998, 15.985 and 15.927 GHz at vb 0, 5, 9, 12 and 15, so the local pushing runs from
  about +19 MHz/V at the bottom codes to -640 MHz/V at the top, and to -1.2 GHz/V at it 12 and at
  slow. A straight-line fit over the codes gave -254 MHz/V and spread the top codes' pushing over the
  bottom ones, so the table now uses the local slope of each column.

With the local pushing the bias part runs from about -97 dBc/Hz at the bottom codes to -63 dBc/Hz at the
top ones, against -104 to -112 dBc/Hz for the VCO's own white part. The total is lowest at vb 0 or 5 in
every column, where the pair is still below saturation, and the linear predictor's base-bias
coefficient is positive.

Fix, not built: a base-bias reference with much less noise than the core's current through 20 kohm (for
example a resistor string from a filtered reference, selected by the code, so that a code step does not
pass through the filter), or a core amplifier of more current and area, so that vbase carries a tenth of
its present noise. The table and predictor must then be run again with `make fit`.

## In the loop

The jitter estimate (`benches/noise_plots.py --run`, 08:43 to 08:56 UTC on the tree committed with
b1e3041, schematic VCO core at tail code 8) gives the bias and DACs 463, 655 and 619 fs at typ, slow and
fast against their 60 fs line. Its vbase and tail pushing runs each moved one code from vb 8 and tail code
8, but were read against the ISF run's frequency rather than a period run at the base codes, as the
estimate now does. Below 1 MHz the largest part at typ is vwell, the varactor-well reference of this
change, with 3.8 uV/rtHz at 10 kHz (the core's flicker on g, tripled by its buffer) at about 350 MHz/V.
Filtering its set point harder would hold vwell off its level for longer than the start-up allows, so the
fix is the same as for vbase: a quieter core, or a reference that does not carry the core's current noise.

## A trial with a gate filter

In a trial that was not taken into the design, the DACs, the reference mirrors and the buffers' biases sat
on gf, a copy of g behind 50 kohm and 40 pF (`doc/notes/bias-gate-filter.md`), and the base-bias DAC ran
four times the current into a quarter of the resistance. The bias noise deck of `model/noise.py`
(schematic, typ, it 8), run by hand on the first bias at vb 5 and on this one at vb 8 and recorded with
commit 99644d4, gives:

| noise | first bias, vb 5 | gate filter, vb 8 |
|---|---|---|
| vbase at 10 kHz, 100 kHz, 1 MHz | 3.07, 1.48, 0.537 uV/rtHz | 3.22, 0.80, 0.131 uV/rtHz |
| tail current at 1 MHz | 0.93 nA/rtHz | 0.385 nA/rtHz |
| vwell at 10 kHz, 100 kHz, 1 MHz | 3.84, 1.46, 0.057 uV/rtHz | 3.74, 0.69, 0.032 uV/rtHz |

vbase at 1 MHz is 4.1 times lower, not the factor of ten we aimed at. What is left at 1 MHz is the buffer's
own pair and loads and the DAC's floor units and resistor, none of which the filter reaches. Below the
filter's pole the core's flicker still passes, but the loop suppresses that band.

A hand calculation outside the project's code, with the planned loop's error transfer at K_v 497 MHz/V
and the pushing of the last jitter estimate at typ (-103 MHz/V, -20.9 MHz/mA, -350 MHz/V), puts the bias
share at 170 fs (vwell 124, vbase 98, tail 62 fs) for the gate filter, against 447 fs for the first bias
by the same calculation (the estimate gave 463 fs). The tail's part was then set by the VCO's own tail
filter resistor and mirror diode, which the bias block does not reach. The 60 fs line is therefore out
of reach from the bias block alone. `benches/noise_plots.py` was not run on this change, and `make fit`
did not finish (bias decks retried with 1e8 ohm shunts read vbase up to 9 % high through the filter
resistor, `doc/notes/bias-gate-filter.md`), so the table and the predictor are still those of the first
bias.

## On the extracted core

Everything above was taken on the schematic VCO core. The loop now runs the extracted core at tail code 5,
and `make fit` has not been run on it. The model bench's bias share on the extracted core in the CI runs
before commit 3646dbc came from a base-bias pushing run that also moved the tail code
(`vco-tail-code-lit.md`), and its share with one code moved a run is 192, 390 and 179 fs at typ, slow and fast (CI run of 5d52788, extracted
core, an estimate from the ISF and `.noise`).
