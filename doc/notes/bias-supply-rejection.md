# Bias: supply rejection of the bias block

What failed: the VCO moved -58 MHz/V at typ and -76 to -78 MHz/V at slow with vdd, a quarter to a third of
its local K_v, where the row allows a tenth. Hand runs of the bias block alone (two operating points, the
corner's vdd and 50 mV above it, base-bias and tail code 8) gave:

- Every copy of the core's gate g (iref, the tail DAC, vw) moved 2.6 %/V at typ and 6.4 %/V at slow.
- vwell moved 0.083 V/V at typ, 0.20 V/V at slow and 0.14 V/V at fast. At about 350 MHz/V on the ladder,
  0.2 V/V alone is about 70 MHz/V.
- vdd - vbase moved 0.021 V/V at typ and 0.035 V/V at slow.

## Causes

- The core amplifier's tail is a long pMOS with its gate at ground, so its current rises steeply with vdd.
  Its mirror diode d0 rose 0.22 V/V at slow while the output y stays at the nMOS gate voltage below g.
  The short nMOS loads (2u/2u) turned that mismatch into 4 mV/V of input offset, which the PTAT half of
  the core multiplies into 6 %/V of current.
- The vwell amplifier had a pMOS pair with a ground-referred nMOS mirror. Its pMOS output runs in triode
  at 1.71 V (60 mV across it), so its gate has to move 1.3 to 1.5 V per volt of vdd. With a gain near 40
  that cost about 0.1 V/V at the output, besides 3 x the set point's own 0.035 V/V.
- The base-bias sink mirror (4u/2u) sees vdd on its output drain and not on its diode, so its gds moved
  the DAC current into the 4 kohm by about 3 %/V.

## Fix

- Core amplifier: the mirror loads are 32u/8u and the nMOS below g is four times wider. The pair then
  keeps 0.35 V across it at slow, and the loads' gds is a quarter of what it was. The tail stays
  self-biased. A tail copied from g, alone or beside a smaller self-biased part, left the operating point
  unsolved at one corner or another without the transient fallback.
- vwell: the set point is 1.1 V (50 uA into the same 22 kohm) with a gain of 1.5, so the amplifier has an
  nMOS pair (40u/4u, tail from nb) and a pMOS mirror load (40u/8u). Its output rests at vdd less a pMOS
  gate voltage, so it follows vdd without an input error. The set point's copy is two unit devices
  stacked, whose gds at 0.6 V matches the core's at 1.1 V. The bypass is a transmission gate, since a
  lone pMOS at 1.1 V with its bulk on vdd charged the filter too slowly for the start-up.
- Base bias: the sink diode and mirror are 16u/8u.
- We kept the core's resistors as they were. The core now runs nearer its own design at 125 C, so vwell
  sits at 1.661 V at slow (1.642 V before) and 1.635 V at fast (1.646 V before); typ is 1.646 V.

## Final figures

Bias bench at every corner through signoff (`signoff sim signoff/goulitclock.toml bias -j 2`, run folder
/work/runs/bsr/signoff_bias). The new figures step vdd by 50 mV at 24 us with the bypass closed, at
base-bias and tail code 15, and read 8 us later.

| figure | typ | slow | fast |
| --- | --- | --- | --- |
| well_supply_vv (V/V) | 0.0085 | 0.0129 | 0.0085 |
| iref_supply_pct (%/V) | 0.57 | 0.65 | 0.59 |
| itail_supply_pct (%/V) | 0.65 | 0.74 | 0.66 |
| base_supply_vv (V/V) | 0.0055 | 0.0072 | 0.0048 |
| code_step_mv | 19.93 | 19.88 | 19.88 |
| code_step_error_mv | 0.21 | 0.81 | 0.05 |
| bypass_step_mv | 1.56 | 1.44 | 1.92 |
| t_start_vwell (us) | 3.62 | 4.46 | 2.68 |
| t_start_vbase, t_start_itail (us) | 0.86, 1.14 | 1.65, 1.66 | 0.79, 0.95 |
| supply_vdd (mA) | 0.796 | 0.735 | 0.880 |

The vdd current at typ was 0.772 mA before, so the increase is 24 uA.

Hand runs of the block alone (/work/runs/bsr/hand, base_* before and final_* after) at code 8:

- At DC, vwell moves 0.0071, 0.0115 and 0.0074 V/V at typ, slow and fast. The small-signal value at
  1.71 V is 0.016 V/V at slow.
- vwell's transfer from vdd at 1 MHz is 0.076, 0.28 and 0.051. It was 0.130, 0.300 and 0.101.
- The transfer now peaks at 1.33, 1.17 and 1.35 between 5 and 16 MHz, where it peaked at 0.95 to 0.97.

## Open

- The peak of vwell's transfer above 1 between 5 and 16 MHz points to less phase margin in the vwell loop.
  We did not run a loop-gain analysis, and the Miller cap and its zero were left as they were.
- We did not run the VCO pushing benches or the lock bench with this block, so the MHz/V figures are
  not measured again. Nor did we run the noise of the block; the set point's noise gain is 1.5 in place
  of 3, and the vwell pair is now nMOS.
- With en high from the start, a DC run of the bench at fast (-40 C) settles on a false state with about
  1.5 times the core current and vwell at vdd. It does so before and after this change, which is why the
  new figures come from the transient.
