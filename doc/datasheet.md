# goulitclock datasheet

goulitclock multiplies a 500 MHz reference by 32 to 16 GHz and delivers quadrature 8 GHz CML clocks to four
lane samplers. It is a charge-pump PLL with separate proportional and integral pumps, a LiT LC VCO on
npn13G2 and a 16-band capacitor bank, run by a logic block that searches the band, calibrates the VCO's base
bias against a phase-noise predictor and watches lock. The analog part is held as schematics, and the VCO
core's layout follows.

Every figure names its run and says whether it comes from the schematic or the model. Schematic figures are
ngspice 45 runs with the kit's models, model figures come from the Python loop model fitted to block runs at
the same corner, and jitter is an estimate from the impulse sensitivity function and `.noise`.

## Operation

The reference passes through an AC-coupled buffer (refbuf) to the PFD, and a TSPC divide-by-8 of it makes the
62.5 MHz logic clock. The VCO's collectors clock the quadrature divider (divq), whose I and Q outputs drive a
lane buffer each. I also feeds the feedback chain: a CML divide-by-2 (div2), a CML-to-CMOS converter, a TSPC
divide-by-8 and a kit buffer, which gives fb at 500 MHz. An equal div2 on Q balances the I and Q loads.

ref and fb reach the PFD through two equal kit buffers, and the counter and the logic divider have buffers
of their own. The PFD is built of two dynamic flops with one reset, with equal loads on its four outputs,
and its up and dn pulses at zero error are 130 and 133 ps wide at slow (`pump`, schematic). The
proportional pump (200 uA) feeds
vc and the integral pump (20 uA) feeds vi. In both, the up and down currents are steered at the output by
thin-oxide pairs, and each pair's gates are the resistor loads of a current-mode drive stage, so they follow
the PFD at every instant and hold no state on charge. Between pulses both currents flow into a dump node,
which a replica amplifier holds at vc by trimming the up source. R (6 kohm) joins vc
to vi, C1 (80 pF) holds vi, and vc is held by C2 (0.5 pF) together with the VCO's control port, 3.0 pF
behind 491 ohm at typ (pole 105 MHz, `vcogain` bench).

The varactor is five thin-oxide pMOS slices on each side. Their wells are AC-coupled to the collectors and
biased at five levels, slice 1 from vdd and slices 2 to 5 from a ladder on vwell, a 1.65 V reference of the
bias block. Their gates share one node fed from vctrl, so their capacitance steps are staggered over the
0.4 to 1.4 V window. The tail is a x48 mirror of itail whose gate sits behind an RC filter with a pole near
260 kHz. The frequency rises with
vc. Raising the band code switches in more of the bank, so the frequency falls as the band rises.

## Pins of `pll`

| pin | direction | function |
|---|---|---|
| vdd, vddl, vss | supply | 1.8 V analog, 1.2 V logic, ground |
| refin | input | reference, 0.4 to 1.2 Vpp from 50 ohm, 487.5 to 512.5 MHz |
| en | input | bias enable |
| band[3:0] | input | capacitor-bank code |
| vb[3:0] | input | base bias, vbase = 1.14 + 0.03 vb V |
| it[3:0] | input | tail current, (80 + 10 it) uA mirrored x48 |
| icp[1:0] | input | pump trim, 0.5, 0.75, 1.0 and 1.25 of nominal (code 2 is nominal) |
| cpen | input | pump enable |
| preset | input | ties vc and vi to vpre (0.9 V) |
| thr[4:0], pkclk | input | peak-detector threshold code and comparator clock |
| start, cntclr | input | counter window start and clear |
| flagclr | input | clears the PFD's out-of-window flag |
| lip, lin, lqp, lqn | output | I and Q lane clocks, 8 GHz CML |
| fb, clk_logic | output | feedback clock (500 MHz), logic clock (62.5 MHz) |
| vc, vi, tp, tn | output | loop-filter and tank nodes, for test |
| outwin, cmp | output | PFD out-of-window flag, peak-detector comparator |
| q[9:0], done, refok | output | count, window done, reference present |

Every control input takes 1.2 V CMOS levels and is level-shifted inside the block that needs it. The logic
(`ctrl_top` in `rtl/`) drives these pins from clk_logic, and its register port, ports and register map are
in `doc/blocks/logic.md`.

## Start-up and calibration

After reset the logic enables the bias, presets vc and vi to vpre with the pumps off and waits 3 us. It
then searches the band in four binary steps of a 512-cycle count and keeps the nearer of the two bands that
bracket 512. A window whose done comes early, late or not at all is counted again, and after three
such windows in a row the logic raises a count fault and holds the preset in a fault state until it is
restarted. The calibration steps the base-bias code up from 0, finds the amplitude code at each by a
5-step search of the peak detector's threshold, evaluates the predictor PN = C0 + C1 amp + C2 it + C3 band
+ C4 vb and keeps the first code at or below PN_TARGET. If no code meets it, cal_fail is raised and the code
with the lowest prediction is kept. One more count re-checks the band, the preset is released and the pumps
enabled, and lock is taken after two windows with counts of 511 to 513 and no out-of-window flag. Timing and
the loss-of-lock and reference-loss behaviour are in `doc/blocks/logic.md`.

The predictor's coefficients are fitted by least squares (`make fit`) to phase-noise estimates of the VCO
over corners, bands and codes, and written to `rtl/pn_coef_pkg.sv` with the reset PN_TARGET. The fit ran on
the present VCO over 40 points, with an rms error of 3.85 dB (`doc/blocks/noise.md`, model). The reset
target is the worst corner's lowest prediction plus twice that error, -89.30 dBc/Hz, so a default start
ends with cal_fail low at every corner's table, and cal_fail means that no code met the target. The VCO's
own white phase noise is lowest at vb 5 to 12, but the bias block's noise rises steeply with the code near
the LiT limit, so the fitted vb term is positive and the calibration keeps vb 0 whenever code 0 meets the
target.

## Results

From `signoff run` in `.ci/run` on a clean clone of commit 740d026. Limits are the specification's.

| figure | typ | slow | fast | run, source |
|---|---|---|---|---|
| frequency range at -40 / 125 C | 14.58 to 17.49 / 14.53 to 17.34 GHz | 14.02 to 17.04 / 13.94 to 16.89 GHz | 15.24 to 17.99 / 15.20 to 17.86 GHz | `vco`, schematic |
| smallest band overlap at -40 / 125 C | 366 / 282 MHz | 370 / 339 MHz | 295 / 232 MHz | `vco`, schematic |
| local K_v over the locking range | 461 to 657 MHz/V | 471 to 733 MHz/V | 376 to 572 MHz/V | `vcogain`, schematic |
| reach over the window | 3.30 band steps | 3.30 | 3.19 | `vcogain`, schematic |
| control port | 3.00 pF, 491 ohm, 105 MHz | 3.18 pF, 551 ohm, 89 MHz | 2.83 pF, 425 ohm, 124 MHz | `vcogain`, AC run, schematic |
| static phase error, worst of vc 0.4, 0.9, 1.4 V | 23.8 ps | 33.6 ps | 35.0 ps | `pump`, schematic |
| static phase error, 20 mismatch samples | | 26.7 to 41.4 ps | | `pumpmm`, schematic |
| up and dn width at zero error | 93.7, 108.0 ps | 122.9, 143.4 ps | 70.9, 80.1 ps | `pump`, schematic |
| reference spur at 16 GHz | | -59.1 dBc | | `pump`, ripple with K_v of the VCO's netlist, schematic |
| quadrature error, 20 mismatch samples | | 0.10 to 3.07 deg | | `quad`, schematic |
| duty cycle, 20 mismatch samples | | 48.67 to 51.33 % | | `quad`, schematic |
| closed-loop bandwidth over the locking range | 4.68 to 6.22 MHz | 4.28 to 5.86 MHz | 3.50 to 5.52 MHz | `model`, closed form |
| peaking over the locking range | 0.92 dB | 0.94 dB | 1.31 dB | `model`, closed form |
| random jitter, 10 kHz to 100 MHz | 0.201 ps | 0.248 ps | 0.150 ps | `model`, estimate from the ISF and `.noise` |
| cold start to lock | 24.96 us | 26.35 us | 24.96 us | `model`, logic RTL against the model |
| largest thin / thick MOS voltage | | | 1.93 / 2.49 V at 125 C | `stress`, schematic |
| npn13G2 V_CB, reverse V_EB, mean V_CE | | | 2.01, 0.82, 1.50 V at 125 C | `stress`, schematic |
| settled and in lock, settling residual | 1, -35.06 ps | 1, -24.78 ps | 1, -42.76 ps | `lock`, settling run, schematic and bench aid |
| 32 VCO cycles a reference cycle, correction of the right sign | 1 | 1 | 1 | `lock`, ten cycles on the whole transistor deck |
| step agreement of model and transistors | 1.4 % | 0.9 % | 13.3 % | `lock`, 11 cycles after an 80 ps step |
| power, both supplies, all lane loads | 48.57 mW | 38.25 mW | 61.37 mW, with a stuck up current | `lock`, whole transistor deck |

## Known limits of this release

- Quadrature error reaches 2.67 deg in 1 of 20 mismatch samples at slow
  (`doc/notes/divq-quadrature-mismatch.md`).
- The VCO's pushing from vdd is 0.145 of K_v at typ and 0.283 at slow, above the tenth we aim at. Slice 1's
  well stays on vdd, and at slow the pair's collector-base capacitance follows vdd
  (`doc/notes/vco-well-reference-top.md`).
- The bias block's noise sets the VCO's phase noise near 1 MHz: bias and DACs give 463, 655 and 619 fs of
  jitter at typ, slow and fast, against a 60 fs line in the budget (an estimate from the ISF and
  `.noise`). It rises steeply with the base-bias code near the LiT limit, so the predictor's lowest
  prediction lies at vb 0 (`doc/notes/noise-bias-pushing.md`).
- The jitter estimate leaves out the div2 and divq latches, the TSPC divider and the PFD's flops.
- The PFD's dynamic flops come out of a simulator's operating point at mid-supply, so every loop deck
  starts them idle through `.ic`.
- The lock and model benches' own decks drive the PFD straight from ref and fb, without the two equal
  buffers that `pll` puts in front of it. The whole-deck runs use `pll` itself.
- The whole deck's operating point needs 1 Gohm node shunts, the bias block's node set and solver retries
  (`doc/notes/lock-operating-point.md`), and fails at fast above -40 C once fb drives the PFD
  (`doc/notes/stress-loop-operating-point.md`).
