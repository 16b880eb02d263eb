# goulitclock datasheet

goulitclock multiplies a 500 MHz reference by 32 to 16 GHz and delivers quadrature 8 GHz CML clocks to four
lane samplers. It is a charge-pump PLL with separate proportional and integral pumps, a LiT LC VCO on
npn13G2 and a 16-band capacitor bank. This release holds the whole analog part as schematics. The logic,
the loop model and the layout of the VCO core follow.

All figures here come from schematic simulations in ngspice 45 with the kit's models. Each names its run.

## Operation

The reference passes through an AC-coupled buffer (refbuf) to the PFD, and a TSPC divide-by-8 of it makes the
62.5 MHz logic clock. The VCO's collectors clock the quadrature divider (divq), whose I and Q outputs drive a
lane buffer each. I also feeds the feedback chain: a CML divide-by-2 (div2), a CML-to-CMOS converter and a
TSPC divide-by-8, which gives fb at 500 MHz. An equal div2 on Q balances the I and Q loads.

The PFD drives two pumps straight at 1.2 V levels. The proportional pump (200 uA) feeds vc and the integral
pump (20 uA) feeds vi. R (6 kohm) joins vc to vi, C1 (80 pF) holds vi, and vc is held by C2 (0.5 pF) together
with the VCO's control port, about 3 pF behind 0.5 kohm (pole near 110 MHz, measured by an AC run of the
VCO at each corner in the lock bench). Both pumps' charge ends in C1, so the zero lies at
(I_p + I_i) / (2 pi I_p R C1), about 0.36 MHz. The loop model, which will give bandwidth and peaking over
the locking range, is not built yet.

The frequency rises with vc. Raising the band code switches in more of the bank, so the frequency falls as
the band rises.

## Pins of `pll`

| pin | direction | function |
|---|---|---|
| vdd, vddl, vss | supply | 1.8 V analog, 1.2 V logic, ground |
| refin | input | reference, 0.4 to 1.2 Vpp from 50 ohm, 487.5 to 512.5 MHz |
| en | input | bias enable |
| band[3:0] | input | capacitor-bank code |
| vb[3:0] | input | base bias, vbase = 1.05 + 0.03 vb V |
| it[3:0] | input | tail current, (80 + 10 it) uA mirrored x40 |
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

Every control input takes 1.2 V CMOS levels and is level-shifted inside the block that needs it. The
architecture's port lists were kept, with these additions: vddl on vco_core, cp and lf (their level
shifters), vdd on lf (its thick-oxide preset switches), and vbase and itail as outputs of bias.

## Blocks

Each block's design is described in its note under `doc/blocks/`. The measured figures are at typ, from the
block's own bench.

| block | bench | figures at typ | current |
|---|---|---|---|
| vco (coil, choke, vco_core) | `benches/vco_tune.sp`, `benches/vco_port.sp` | 14.69 to 17.54 GHz in 16 bands, about 157 MHz a band; K_v 510 MHz/V in band 7 from 0.4 to 1.4 V; tank 0.72 V differential peak; k 2.2; control port 3.02 pF behind 482 ohm | vdd 6.79 mA |
| bias | `benches/bias_typ.sp` | iref 20.0 uA; vbase 1.055, 1.294 and 1.503 V at vb 0, 8 and 15; itail 80, 160 and 230 uA at it 0, 8 and 15; vpre 0.901 V; 1.3 us from en to within 1 % | vdd 0.50 mA, with the currents it delivers |
| divq, lanebuf | `benches/quad_typ.sp` | Q lags I by 89.998 deg; duty 49.998 to 51.07 %; 0.366 V peak to peak a leg at the lane loads | divq 2.34 mA, lanebuf 5.40 mA each |
| div2, cml2cmos, tspc_div8 | `benches/fbdiv_typ.sp`, `benches/tspc_toggle.sp` | divides by 16 at 8 and 8.2 GHz with 440 ps of delay; first TSPC stage toggles up to 5.3 GHz at slow, 125 C and -40 C | div2 1.74 mA; cml2cmos 0.58 mA vdd and 0.19 mA vddl; tspc_div8 0.12 mA |
| refbuf, pfd, cp, lf | `benches/pump_typ.sp`, `benches/cp_stress.sp` | static phase error 27.2 ps, worst of vc at 0.4, 0.9 and 1.4 V; up and dn 447 and 457 ps wide at zero error; vc ripple 10.0 mV peak to peak without the VCO's port; thin-oxide devices of cp at most 1.31 V with vc and vi at either rail (fast, 125 C) | cp 0.61 mA vdd; pfd 0.32 mA vddl; refbuf 0.16 to 0.46 mA vddl |
| pkdet | `benches/pkdet_typ.sp` | amplitude codes 3, 9, 19 and 29 at 0.3, 0.6, 1.0 and 1.4 V differential peak; settles in 63 to 163 ns; 2.4 fF on each tank node | vdd 15.4 uA, vddl 42.7 uA |
| counter | `benches/counter_typ.sp` | counts 512, 511 and 513 with fb at 1, 511/512 and 513/512 of ref; refok falls 17.8 fb cycles after the last reference edge and returns 1.7 fb cycles after the first | vddl 111 uA while counting |

## Start-up and calibration

The logic is not built yet. The first loop starts from fixed codes (band from the lock bench's band search,
vb = 8, it = 8, icp = 2, thr = 16) driven by kit tie cells through kit buffers, with vc and vi preset near
their lock value. The planned sequence is bias enable and preset, a binary band search on the counter, the
bias calibration on the peak detector and the phase-noise predictor, a band re-check and the release of the
preset. The register map follows the logic.

## Loop results

The lock bench closes the loop at every corner. Its figures, from `signoff run` on the schematic, are in
the README's results table: the loop locks at typ, slow and fast, with a settling residual of -14 to
-20 ps after 300 ns, keeps 32 VCO cycles in every reference cycle on the whole transistor deck, and draws
45.7 mW at typ with all lane loads. The whole transistor deck also locked at typ on its own
(`make lock-whole`, 250 ns, recorded in the README), with a residual of -41.5 ps. The lock transient at typ is in `doc/plots/lock_typ.png` and
the tuning curves in `doc/plots/tuning_typ.png`.

## Known limits of this release

- The PFD's up and dn pulses are about 450 ps wide at zero phase error, because the kit flip-flop takes
  about 300 ps to reset. This sets the pump noise and the ripple on vc (10.0 mV peak to peak at typ).
- The static phase error is 27.2 ps at typ at the top of the window (`benches/pump_typ.sp`). The slow corner
  has not been run with the 200 uA pump, and the first pump read +87 ps there.
- The TSPC divider's fb edge is slow (151 ps from 10 to 90 % at typ), and the PFD's null moves with it, by
  -38.5 ps at vc 0.9 V in the pump bench (`doc/notes/pfd-fb-edge.md`).
- The up current passes a mirror with a keep-alive current, whose mismatch reaches vc the whole cycle.
- The pMOS varactor has its source, drain and well on vdd, so supply noise reaches the frequency with about
  the gain of vc.
- K_v falls to about 200 MHz/V in the outer 0.1 V of the control window, so its 2 to 1 spread holds only
  from 0.5 to 1.3 V.
- The peak detector has been run at typ only. The counter's done, win and stop_d are TSPC cells refreshed
  by ref, so a reference that stays away for microseconds during a held count is not covered by any run.
- The counter bench takes about 100 minutes of CPU and the peak detector bench 25, so neither is in CI
  yet.
- The whole deck's operating point needs 1 Gohm node shunts, the bias block's node set and solver retries
  (`doc/notes/lock-operating-point.md`).
