# goulitclock datasheet

goulitclock multiplies a 500 MHz reference by 32 to 16 GHz and delivers quadrature 8 GHz CML clocks to four
lane samplers. It is a charge-pump PLL with separate proportional and integral pumps, a LiT LC VCO on
npn13G2 and a 16-band capacitor bank, run by a logic block that searches the band, calibrates the VCO's base
bias against a phase-noise predictor and watches lock. The analog part is held as schematics. The VCO core
is also drawn, from the kit's cells, and checked on its own (DRC, extraction and one row), but the loop is
still simulated on its schematic.

Every figure names its run and says whether it comes from the schematic or the model. Schematic figures are
ngspice 45 runs with the kit's models, model figures come from the Python loop model fitted to block runs at
the same corner, and jitter is an estimate from the impulse sensitivity function and `.noise`.

## Operation

The reference passes through an AC-coupled buffer (refbuf) to the PFD, and a TSPC divide-by-8 of it makes the
62.5 MHz logic clock. The VCO's collectors clock the quadrature divider (divq) through a CML clock buffer shared by its master
and slave, and its I and Q outputs drive a
lane buffer each. I also feeds the feedback chain: a CML divide-by-2 (div2), a CML-to-CMOS converter, a TSPC
divide-by-8 and a kit buffer, which gives fb at 500 MHz. An equal div2 on Q balances the I and Q loads.

ref and fb reach the PFD through two equal kit buffers, and the counter and the logic divider have buffers
of their own. The PFD is built of two dynamic flops with one reset, with equal loads on its four outputs,
and its up and dn pulses at zero error are 130 and 133 ps wide at slow (`pump`, schematic). The
proportional pump (200 uA) feeds
vc and the integral pump (20 uA) feeds vi. In both, the up and down currents are steered at the output by
thin-oxide pairs, and each pair's gates are the resistor loads of a current-mode drive stage, so they follow
the PFD at every instant and hold no state on charge. Between pulses both currents flow into a dump node,
which a replica amplifier holds at vc by trimming the up source. R (3.6 kohm) joins vc
to vi, C1 (120 pF) holds vi, and vc is held by C2 (0.5 pF) together with the VCO's control port, 2.99 pF
at typ (pole 105.8 MHz, `vcogain` in the CI run of c92d1e0, schematic).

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

From `signoff run` in `.ci/run` on a clean clone of commit cc9c4b3 (2026-12-21), except where a row names
another run. Limits are the specification's, and rows marked own are the project's.

| figure | typ | slow | fast | run, source |
|---|---|---|---|---|
| frequency range at -40 / 125 C | 14.79 to 17.58 / 14.70 to 17.43 GHz | 14.18 to 17.20 / 14.08 to 17.02 GHz | 15.47 to 17.98 / 15.40 to 17.89 GHz | `vco`, schematic |
| smallest band overlap at -40 / 125 C | 389 / 311 MHz | 444 / 394 MHz | 193 / 193 MHz | `vco`, schematic |
| local K_v over the locking range | 477 to 616 MHz/V | 468 to 738 MHz/V | 340 to 559 MHz/V | `vcogain`, schematic |
| reach over the window | 3.34 band steps | 3.45 | 3.24 | `vcogain`, schematic |
| control port | 2.99 pF, 105.8 MHz | 3.19 pF, 89.7 MHz | 2.79 pF, 124.8 MHz | `vcogain`, AC run, schematic |
| pushing from vdd over K_v (own) | 0.059 | 0.266 | 0.557 | `vcogain`, schematic |
| static phase error, worst of vc 0.4, 0.9, 1.4 V | 10.54 ps | 7.33 ps | 14.13 ps | `pump`, schematic |
| static phase error, 20 mismatch samples | | 3.48 to 15.36 ps | | `pumpmm`, schematic |
| up and dn width at zero error | 97.2, 99.9 ps | 129.7, 133.2 ps | 72.6, 74.5 ps | `pump`, schematic |
| current into vc between pulses after enable, supply ramp and held up (own) | 9.09 nA | 6.76 nA | 3.28 nA | `pump`, schematic |
| reference spur at 16 GHz | | -56.56 dBc | | `pump`, ripple with K_v of the VCO's netlist, schematic |
| quadrature error, 20 mismatch samples | | 0.066 to 2.685 deg | | `quad`, schematic |
| duty cycle, 20 mismatch samples | | 48.80 to 51.20 % | | `quad`, schematic |
| counter window and count at the crossings (own) | | 512, 512 at -40 C, 1.89/1.26 V | 512, 512 at 125 C, 1.71/1.14 V | `counter`, schematic |
| closed-loop bandwidth over the locking range, pump gains near lock | 4.89 to 6.60 MHz | 5.15 to 6.69 MHz | 3.59 to 6.50 MHz | `model`, closed form |
| peaking over the locking range, pump gains near lock | 0.85 dB | 0.71 dB | 1.23 dB | `model`, closed form |
| random jitter, 10 kHz to 100 MHz | 0.508 ps | 0.708 ps | 0.523 ps | `model`, estimate from the ISF and `.noise` |
| cold start to lock | 15.79 us | 15.79 us | 13.26 us | `model`, logic RTL against the model |
| largest thin / thick MOS voltage | | | 1.517 / 2.488 V at 125 C | `stress`, schematic |
| npn13G2 V_CB, reverse V_EB, mean V_CE | | | 2.198, 0.997, 1.385 V at 125 C | `stress`, schematic |
| settled and in lock, settling residual | 1, 5.83 ps | 1, 18.35 ps | 1, 3.18 ps | `lock`, settling run from vpre, schematic and bench aid |
| ten cycles on the whole deck, count, aim and sign | 1 | 1 | 1 | `lock`, ten cycles on the whole transistor deck |
| model against the settling runs, largest difference | 3.5 % | 8.0 % | 5.1 % | `lock`, model from the charge table and settling runs |
| power, both supplies, all lane loads | 57.42 mW | 44.69 mW | 72.85 mW | `lock`, whole transistor deck |
| drawn VCO core at the centre band, vc 0.9 V | 15.851 GHz, 1.339 V (band 7) | 15.734 GHz, 1.186 V (band 3) | 15.930 GHz, 1.425 V (band 12) | `tank` of `signoff/vco_core.toml`, extracted layout (frequency, tank amplitude) |

## Known limits of this release

- Quadrature error reaches 2.685 deg in 2 of 20 mismatch samples at slow
  (`doc/notes/divq-quadrature-mismatch.md`).
- The VCO's pushing from vdd is 0.266 of K_v at slow and 0.557 at fast, above the tenth we aim at. Slice
  1's well stays on vdd, and the pair's collector-base capacitance follows vdd
  (`doc/notes/vco-well-reference-top.md`).
- Near lock the pumps' gains are about 2.5 times their nominal 200 uA and 20 uA, because the up current
  follows its gate about 150 ps late, longer than the PFD's reset pulse. The filter is sized for the gain
  near lock, so away from lock the loop runs at about half its bandwidth and acquires more slowly
  (`doc/notes/model-small-signal-gain.md`).
- The reverse emitter-base voltage at fast and 125 C reaches 0.997 V against the 1.0 V rating.
- The bias block's noise sets the VCO's phase noise near 1 MHz: bias and DACs give 481, 659 and 511 fs of
  jitter at typ, slow and fast in the model bench of the CI run of cc9c4b3, against a 60 fs line in the
  budget (an estimate from the ISF and `.noise`). It rises steeply with the base-bias code near the LiT limit, so the predictor's lowest
  prediction lies at vb 0 (`doc/notes/noise-bias-pushing.md`).
- The jitter estimate leaves out the reference buffer's squaring stage and output inverters, the pumps'
  drive timing, the PFD's upb and dnb paths and the counter's clock inputs (`doc/blocks/noise.md`).
- The drawn VCO core passes the kit's DRC deck, and its extraction matches the schematic, but LVS refuses
  the schematic's ten ideal well capacitors, which stand for 5 to 54 fF of varactor well against the 7.1 to
  12.5 fF that the extraction finds. The extracted core oscillates 75 to 358 MHz below its schematic at
  the corners' centre bands, and at typ its K_v reads 282 MHz/V against 516 on the schematic, by hand
  runs whose difference is not yet explained. The loop has not been run on it (`doc/blocks/vco.md`,
  Layout).
- The PFD's dynamic flops come out of a simulator's operating point at mid-supply, so every loop deck
  starts them idle through `.ic`.
- The lock and model benches' own decks drive the PFD straight from ref and fb, without the two equal
  buffers that `pll` puts in front of it. The whole-deck runs use `pll` itself.
- The whole deck's operating point needs 1 Gohm node shunts, the bias block's node set and solver retries
  (`doc/notes/lock-operating-point.md`), and fails at fast above -40 C once fb drives the PFD
  (`doc/notes/stress-loop-operating-point.md`).
