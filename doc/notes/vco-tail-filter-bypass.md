# VCO: tail filter with a bypass from the sequencer

What failed: once the bias block's own noise was filtered, the thermal noise of the 50 kohm rppd in the
tail mirror's gate filter set most of the tail current's noise in the loop's band. The filter's pole sat
near 260 kHz, so the resistor's noise reached the x48 copy almost unfiltered at 1 MHz, and near the LiT
optimum the frequency moves with the tail current by about -40 to -73 MHz/mA.

## Fix

The filter resistor is now rhigh, five pieces of 0.5 by 36 um in series (510 kohm at fast, 580 kohm at
typ and slow), with the same 12 pF cap_cmim. The pole moves to 20 to 29 kHz and the time constant to 5.6
to 7.8 us. Each piece is shorter than the filter cap is tall, so the bias row is lower than before.

Because the filter is too slow for the enable, the band search and the tail-code writes, an nMOS switch
(10/0.13 um, two fingers) shorts the resistor while quiet is low. A minimum inverter on vddl drives its
gate, like the bank drivers. The switch is sized to stay under 5 kohm at vddl 1.08 V with both ends at
0.6 V, and 8 um read 6.7 kohm at typ. The cell and `vco` take quiet as their last port, and the tank configuration's deck holds
it at vddl.

In the layout the switch and inverter sit beside the resistor in the bias row. The new vddl spine took the
lane next to tailgate's at first, and the extraction showed 6 fF from vddl to tailgate, so tailgate now
keeps the inner lane with vss between it and every other spine (0.34 fF left).

## Figures

Hand runs at fast unless stated. The tail node is held at 0.5 V and itail is fed about 180 uA through
7.8 kohm from vdd. The circuit is the schematic's tail mirror, or the whole extracted core with its pair
held off where marked.

| Tail current noise (A/rtHz) | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| 50 kohm rppd | 4.6e-9 | 2.1e-9 | 5.0e-10 | 6.1e-11 |
| 510 kohm rhigh, quiet high | 6.8e-9 | 1.5e-9 | 1.7e-10 | 3.8e-11 |
| the same, extracted | 6.8e-9 | 1.5e-9 | 1.7e-10 | 3.8e-11 |

Below the new pole the resistor's noise is larger than before (10 kHz), which the loop suppresses with its
3 to 8 MHz bandwidth.

| Bypass on-resistance, vddl 1.08 V, both ends at 0.6 V | typ | slow | fast |
|---|---|---|---|
| 10/0.13 um, ng = 2 | 4.8 kohm | 4.5 kohm | 3.2 kohm |

| One tail code down (180 to 170 uA), settling of the tail current to 0.1 % | typ | slow | fast |
|---|---|---|---|
| quiet low, schematic | 0.059 us | 0.112 us | 0.037 us |
| quiet low, extracted | | | 0.038 us |
| quiet high, schematic | | | 25 us |

| Tail current after quiet rises | typ | slow | fast |
|---|---|---|---|
| step 50 ns after the edge, schematic | | | -0.43 % |
| step 50 ns after the edge, extracted | | | -0.51 % |
| settled shift (operating point, quiet low against high) | -0.26 % | -0.11 % | -0.46 % |

The aim was a step well under 0.1 %, and it is not met. Two effects add up:

- The switch's charge moves tailgate by about 0.5 mV as it opens at fast (0.6 mV extracted), since the
  switch must be wide enough for its on-resistance.
- The x48 copy's gate current (0.17, 0.44 and 1.1 nA at slow, typ and fast with its gate at 0.5 V) now
  flows through 510 to 580 kohm, so tailgate settles 0.2 to 0.54 mV below itail with quiet high. With
  50 kohm this drop was under 0.05 mV.

A trial with a half-width dummy nMOS on tailgate, gated by quiet, cut the step at 50 ns to +0.04 %, but
the settled shift stayed. It was not kept, because it couples quiet, a vddl-level signal, to tailgate
through its whole gate capacitance while quiet is high. The shift is small against a tail-code step of
about 6 % and holds while quiet is high, so the calibration's choice still stands. The loop sees it as
a frequency step of about 1.6 to 2.9 MHz at fast.

## Signoff of the core

`signoff run signoff/vco_core.toml` passes DRC, LVS, extraction, the tank row and the fault. The cell went
from 405.8 by 437.9 um (177,730 um2) to 436.4 by 390.2 um (170,281 um2), and its wiring from 1548.5 fF to
1627.4 fF.

| Tank row, tail code 8 | typ | slow | fast |
|---|---|---|---|
| f (GHz), 50 kohm filter | 15.9228 | 15.8493 | 15.9976 |
| f (GHz), bypassed filter, quiet high | 15.9229 | 15.8497 | 15.9974 |
| amplitude (V), 50 kohm filter | 1.0530 | 0.9643 | 1.0961 |
| amplitude (V), bypassed filter, quiet high | 1.0506 | 0.9635 | 1.0917 |
| K_v (MHz/V), 50 kohm filter | 288 | 254 | 283.5 |
| K_v (MHz/V), bypassed filter, quiet high | 290 | 254.5 | 283 |

## Open

- The loop decks' `rshunt` puts a resistor on every node, the filter's inner nodes included. At fast with
  quiet high, 1e9 ohm reads the tail current 2.1 % low and 1e8 ohm 19.5 % low, against 0.08 % and
  0.77 % with the 50 kohm rppd. With quiet low the same shunts read it 0.006 % and 0.06 % low. Decks
  that keep a shunt need quiet low, or a shunt of 1e10 ohm or more (0.2 % low).
- Every instance of `vco` needs the quiet pin (`spice/pll.sp` and the benches), and `model/noise.py`
  keeps its own copy of the old tail filter. The model bench and the jitter estimate were not rerun.
