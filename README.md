# goulitclock

goulitclock is a 16 GHz integer-N clock generator IP on IHP SG13G2 for a multi-lane serial receiver. A
500 MHz reference goes in, and quadrature 8 GHz CML clocks come out to four lane samplers. The oscillator is
a linear-transconductance (LiT) LC VCO: an npn13G2 cross-coupled pair whose bases are driven from the tank
through a capacitive divider, so the collector swing stays a ratio k below the base swing and the pair stays
out of saturation. The logic calibrates its base bias for the lowest power that meets a phase-noise target.

```
ref -> refbuf -+-> pfd -> cp (proportional) -> vc --R-- vi <- cp (integral)     lf: R, C1 at vi, C2 at vc
               |    ^                           |
               |    | fb                        v
               |  buf <- tspc_div8 <- cml2cmos <- div2 <- I   vco: vco_core + coil + choke <- bias
               |                           divq <------- collectors                   pkdet <- tank
               |                           I, Q -> lanebuf x 2 -> four lanes each
               +-> tspc_div8 -> clk_logic 62.5 MHz
fb, ref -> counter (512-cycle window, reference monitor) -> logic (rtl/) -> codes
```

Every leaf block is a hand-written SPICE subcircuit in `spice/` on the kit's devices, and `spice/pll.sp`
joins them into the whole analog part. The control logic is synthesisable SystemVerilog in `rtl/`, run in
cocotb against the Python loop model in `model/`, and goes through the kit's stock OpenROAD flow by
`flow/run.py` (`doc/blocks/flow.md`). In the transistor decks the codes still come from kit tie
cells through kit buffers. The VCO core is drawn (`layout/vco_core.py`, from the kit's cells) and has a
sign-off configuration of its own, `signoff/vco_core.toml`. Every bench of the loop simulates its
capacitance-only extraction (`make extract`), so every figure that involves the VCO comes from the
extracted core, with the other blocks' schematics.

The loop filter counts the VCO's control port, about 3 pF behind 0.5 kohm with its pole near 100 MHz
(R 3.6 kohm, C1 120 pF, C2 0.5 pF). The pumps run at the logic's reset code 3 (I_p 250 uA, I_i 25 uA
nominal), because the VCO's route estimates lowered K_v at fast and code 2 left 1.54 dB of peaking there
(`doc/notes/loop-pump-code-routes.md`). R and C1 are sized for the pumps' gain near lock, about 2.5 times
their nominal currents, because the up pulse there is shorter than the up switch's delay
(`doc/notes/model-small-signal-gain.md`). The varactor is split into five staggered slices,
so that local K_v stays within 2 to 1 over the locking range of every corner, and four of them have their
wells on vwell, a reference of the bias block, not on vdd. The VCO's tail is a x48 mirror behind an RC
filter of 20 to 29 kHz, which a switch shorts while quiet is low, run at the logic's reset tail code 8.
The tank coil is a 0.381 nH pi model. Every deck that
holds the VCO carries one set of route estimates for its collector, tank and detector routes (`vco_routes`
in `spice/vco.sp`, `doc/notes/vco-route-loads.md`), and the coil was moved from 0.396 nH to keep the band
plan inside the range with them (`doc/notes/vco-band-plan-routes.md`). The PFD is built of transistors with equal loads on its four outputs, and ref and fb
reach it through two equal kit buffers. Both pumps switch their up and down currents at the output, each
switch pair driven by a DC-coupled current-mode stage, with a replica amplifier holding the dump node at vc.
The counter's window stages that rest longer than about 50 ns are static, and the logic counts a window
again when its done comes early, late or never.

## Results

Each figure names the run that made it and whether it comes from the schematic, the extracted core or the
model. Unless a row says otherwise, the figures come from `signoff run signoff/goulitclock.toml` in `.ci/run`
on a clean clone of commit 2657ea6 with an empty HOME, on 8 cores with nothing else running (2026-12-23).
That run took 47 minutes and ended SIGNOFF OPEN for the loop, with every failure (vco_pushing,
vco_pushing_1mhz, vco_pn_table_code at fast, stress_monotonic, jitter_bias, logic_power and the power goal)
standing in `signoff/pending`, and SIGNOFF PASS for the drawn core. Every figure that involves the VCO comes
from the extracted core with its route estimates; the other blocks are schematics.

| row | limit | typ | slow | fast | run, source |
|---|---|---|---|---|---|
| lock_typ, lock_corners: settled and in lock | 1 | 1 | 1 | 1 | `lock`, settling run from vpre, schematic and bench aid |
| settling residual, last 16 of 500 cycles | within 30 ps | -0.57 ps | 15.79 ps | 5.55 ps | `lock`, settling run from vpre |
| lock_cycles: 320 +- 1 tank edges, first error within 20 ps of +-40 ps, vi with the sign | 1 | 1 (320, 320; +39.2, -40.8 ps) | 1 (320, 320; +39.8, -39.9 ps) | 1 (319, 319; +38.9, -41.2 ps) | `lock`, ten cycles on transistors with the counter as the load of its inputs |
| model_agreement, largest difference over both settling runs | at most 20 % | 3.4 % | 6.9 % | 5.3 % | `lock`, model from the charge table against the settling runs |
| power, both supplies, lane loads | at most 60 mW at typ | 57.74 mW | not run | not run | `lock`, whole-deck power run at typ, vb 9, tail code 8 |
| operating codes (vb, it) | | 9, 8 | 13, 8 | 5, 8 | `model/operating_codes.csv`: the codes every bench runs at; the calibration at its reset target keeps vb 0 instead |
| vco_low, lowest frequency at -40 / 125 C | at most 15.6 GHz | 14.86 / 14.77 GHz | 14.29 / 14.17 GHz | 15.50 / 15.42 GHz | `vco` |
| vco_high, highest frequency at -40 / 125 C | at least 16.4 GHz | 16.99 / 16.84 GHz | 16.62 / 16.44 GHz | 17.36 / 17.28 GHz | `vco` |
| vco_overlap, smallest band overlap at -40 / 125 C | at least 1 MHz | 190 / 132 MHz | 212 / 183 MHz | 77 / 67 MHz | `vco` |
| vco_kv_span (own), local K_v over the locking range | at most 2 | 1.948 | 1.595 | 1.865 | `vcogain` |
| vco_reach (own), band steps over the window | at least 2.5 | 2.57 | 2.55 | 2.97 | `vcogain` |
| vco_port_pole (own), control port | at least 80 MHz | 110.0 MHz | 93.1 MHz | 130.6 MHz | `vcogain`, AC run |
| vco_pushing (own), worst of vdd and vddl over K_v | at most 0.1 | 0.128 (missed) | 0.109 (missed) | 0.125 (missed) | `vcogain` |
| vco_pushing_1mhz (own), 1 MHz ripple | at most 0.1 | 0.191 (missed) | 0.202 (missed) | 0.166 (missed) | `vcogain`, an estimate from the AC transfer and DC sensitivities |
| vco_pn_optimum_inside / vco_pn_table_code (own), best base-bias code of phase noise at 10 MHz | 1 to 14 / within 1 of the table | 10 / +1 | 13 / 0 | 7 / +2 (missed) | `vcogain`, the VCO's own noise from the ISF and `.noise` |
| static_phase, worst of vc 0.4, 0.9, 1.4 V | at most 30 ps | 7.00 ps | 11.96 ps | 11.61 ps | `pump`, schematic, pumps at code 3 |
| static_phase_mismatch (own), 20 samples | at most 30 ps | | 4.09 to 20.67 ps | | `pumpmm`, schematic |
| pulse_width (own), up and dn at zero error | 100 to 150 ps | | 129.7, 133.2 ps | | `pump`, schematic (judged at slow) |
| pump_quiet_current (own), after enable, supply ramp and held up | at most 50 nA | 4.60 nA | 13.68 nA | 6.83 nA | `pump`, schematic |
| ref_spur | at most -40 dBc | | -61.24 dBc | | `pump`, ripple on the schematic, K_v of the extracted core |
| quad_error, 20 samples | at most 2 deg | | 0.133 to 1.775 deg | | `quad` |
| duty_low / duty_high, 20 samples | 48 to 52 % | | 48.21 / 51.79 % | | `quad` |
| bandwidth, over the locking range, pump gains near lock | 3 to 8 MHz | 3.03 to 7.01 MHz | 3.07 to 5.82 MHz | 3.45 to 7.37 MHz | `model`, closed form fitted to the block runs |
| peaking, over the locking range, pump gains near lock | at most 1.5 dB | 1.16 dB | 0.99 dB | 1.25 dB | `model`, closed form fitted to the block runs |
| jitter, 10 kHz to 100 MHz | at most 1.5 ps | 0.165 ps | 0.247 ps | 0.134 ps | `model`, an estimate from the ISF and `.noise` |
| jitter_bias (own), the bias block's share | at most 0.06 ps | 0.064 ps (missed) | 0.079 ps (missed) | 0.075 ps (missed) | `model`, an estimate from the ISF and `.noise` |
| cold_start | at most 30 us | 14.40 us | 15.79 us | 15.79 us | `model`, logic RTL against the model |
| counter_window and counter_count (own), fast 125 C 1.71/1.14 V and slow -40 C 1.89/1.26 V | exactly 512 | | 512, 512 (slow, -40 C) | 512, 512 (fast, 125 C) | `counter`, schematic |
| stress_lv_mos / stress_hv_mos | 1.65 / 3.3 V | | | 1.514 / 2.049 V at 125 C | `stress`, settled peaks over the 4 by 4 code grid |
| stress_hbt_vcb / veb / vce | 3.8 / 1.0 / 1.6 V | | | 1.826 / 0.745 / 1.464 V at 125 C | `stress`, settled peaks, largest drift 1.67 mV |
| stress_monotonic / vbase_sag (own) | 1 / at most 10 mV | | | 0 (missed) / 3.31 mV at 125 C | `stress` |
| cp_rail_stress (own), pump with vc and vi at a rail | at most 1.65 V | | | 1.510 V at 125 C | `cpstress`, schematic |
| lf_zero (own), the loop filter's zero 1/(2 pi R C1) | 270 to 500 kHz | 367.9 kHz | 298.5 kHz | 457.8 kHz | `lf`, AC runs of the filter alone, schematic |
| logic_bench / logic_cases / logic_reset | 0 / at least 5 / 0 | 0 / 30 / 0 | | | `logic`, RTL in Icarus |
| flow_route / flow_drc | 0 / 0 | 0 / 0 | | | `flow`, the routed logic and the kit's DRC deck without its density rules |
| setup_slow / hold_slow / setup_fast / hold_fast, 5 % derate | at least 0 ns | 5.885 / 0.488 / 11.28 / 0.081 ns | | | `flow`, OpenSTA with the flow's parasitics |
| logic_power (own), typ Liberty, 10 % input activity | at most 0.5 mW | 4.71 mW (missed) | | | `flow`, OpenSTA estimate |
| power with the logic added | at most 60 mW at typ | 62.45 mW (missed) | | | goal power_with_logic_mw, 57.74 mW of `lock` and 4.71 mW of `flow` |
| vco_core DRC, kit's KLayout deck | no errors | passed | | | `signoff run signoff/vco_core.toml`, drawn layout |
| vco_core LVS | match | passed | | | `signoff run signoff/vco_core.toml` |
| centre_band_frequency (own), extracted core at the centre band and vc 0.9 V | 15.6 to 16.4 GHz | 15.920 GHz (band 6) | 15.850 GHz (band 2) | 15.997 GHz (band 11) | `tank` of `signoff/vco_core.toml`, extracted layout |

vco_kv_span is met at every corner with the restaggered varactor slices (`doc/notes/vco-slice-restagger.md`). The bias block's share of the jitter fell from 0.336, 0.423 and 0.523 ps (CI run of df9245f) to 0.064, 0.079 and 0.075 ps with the filters of `doc/notes/bias-noise-share.md`, and quad_error, missed there, is met.

### CI cost

Every bench prints its wall minutes and its core-minutes (itself and every child), and every ngspice run
records its own in a `cost.txt` beside its deck. The table compares the clean-clone `.ci/run` of c3fc98c
(2026-12-22, 63.7 minutes), run as the reference on this machine while other simulations of ours ran beside
it (load 12 to 15), with the CI runs of 5d52788, of e8774dc and of 2657ea6 above (nothing else running). Wall minutes are the longest run of the bench. In e8774dc the vcogain bench also runs its phase-noise curve against the base-bias code (about 13 core-minutes a corner) and the pushing from vddl and at 1 MHz, and its stress runs ended early; with the runs that settle (0f58f0c) the stress bench alone took 53.4 core-minutes and 10.0 minutes.

| bench | minutes | c3fc98c core-minutes | c3fc98c wall | 5d52788 core-minutes | 5d52788 wall | e8774dc core-minutes | e8774dc wall | 2657ea6 core-minutes | 2657ea6 wall |
|---|---|---|---|---|---|---|---|---|---|
| lock, 3 corners | 60 | 85.6 | 46.9 | 81.3 | 31.5 | 77.5 | 29.9 | 73.0 | 25.1 |
| model, 3 corners | 30 | 40.3 | 18.9 | 53.7 | 21.5 | 51.2 | 20.1 | 48.3 | 19.3 |
| vcogain, 3 corners | 30 | 22.4 | 14.7 | 19.5 | 8.3 | 65.6 | 15.7 | 64.0 | 15.7 |
| vco, 6 runs | 20 | 16.6 | 3.3 | 18.8 | 3.6 | 15.6 | 3.1 | 14.7 | 3.0 |
| pump, 3 corners | 30 | 9.4 | 4.7 | 10.2 | 5.4 | 9.7 | 5.4 | 8.4 | 4.6 |
| pumpmm, 20 samples | 20 | 22.6 | 4.4 | 20.5 | 1.5 | 18.9 | 1.4 | 18.2 | 1.4 |
| quad, 20 samples | 20 | 13.0 | about 0.7 | 14.6 | 0.9 | 14.9 | 1.0 | 12.7 | 0.7 |
| counter, 2 windows | 30 | 14.5 | 16.8 | 13.9 | 8.2 | 12.5 | 7.2 | 11.9 | 7.4 |
| stress | 40 | 12.5 (its simulations) | 19.2 | 66.2 | 32.5 | 44.2 (runs cut short); 53.4 alone on 0f58f0c | 28.1; 10.0 alone | 51.1 | 28.9 |
| logic | | 1.4 | | 1.5 | 1.6 | 1.7 | 1.7 | 1.6 | 1.6 |
| flow | 60 | not printed | 43.2, one thread | 14.9 | 12.1, two threads | 12.3 | 10.1, two threads | 11.9 | 10.1, two threads |
| sum | | 238 printed, about 280 with the flow | | 315 | | 324 |  | 316 |  |

The sum was not halved, and in 2657ea6 the lock (25.1 of 60), model (19.3 of 30), vcogain (15.7 of 30) and
stress (28.9 of 40) benches did not end within a third of their minutes: the jitter runs now take the 200 steps a cycle that the kit notes give and the stress runs last
until their peaks settle, which together add about 65 core-minutes, and the runs that the rows need set a
floor near the rest (`doc/notes/ci-cost-floor.md`, ci-wall-time in `signoff/pending`).

The model rows come from the closed form and the edge-by-edge model, fitted at each corner to runs of the
same netlists (`doc/blocks/model.md`). The model of the settling runs takes its pump gains and the charge
that rectangular pulses miss from a charge table made on the runs' own deck, because the pump's charge per
cycle bends steeply through zero error (`doc/notes/model-zero-error-charge.md`). The model bench reads its
pump gains at +-20 ps for the same reason. Near lock they are about 2.5 times the nominal currents, and
the filter is sized for that gain (`doc/notes/model-small-signal-gain.md`). The jitter estimate now
counts the dividers' latches, the TSPC divider and the PFD's paths, and the bias block's noise sets most of
it (`doc/blocks/noise.md`, `doc/notes/noise-bias-pushing.md`). The stress bench judges every rating on its settled
peak (`doc/notes/stress-settled-peaks.md`): at fast and 125 C the reverse emitter-base voltage settles at
0.924 V against its 1.0 V rating, at base-bias code 0, where vbase sags the most.

The whole transistor settling run does not fit in the 30 minutes a corner that a bench may take, so the
lock bench uses the two runs that the specification allows. The settling runs have the behavioural
oscillator and divider (`benches/behav/vco_divider.sp`), fitted at the corner to the transistor VCO and
presenting its control port, with the bias, reference buffer, PFD, pumps and loop filter as transistors. One
starts from vpre with a 100 ps phase error and runs 500 reference cycles, and its last 16 cycles must lie
within 30 ps. The other is a phase step from the lock voltage. The early and late runs are the whole
transistor deck for ten reference cycles, with vc and vi at the lock voltage and the reference aimed 40 ps
ahead of, or behind, the first fb edge of a warm-up that is the same deck paused at that edge. Every deck
with the pump enabled starts the PFD idle and the dump node at vc. In the CI run of 5d52788 the lock bench
took 27.0 to 31.5 minutes a corner beside the other benches, against its 60-minute limit.

`make lock-whole` runs the settling on the whole transistor deck instead. It is not part of CI. Its last
run, at typ on commit b82c276 with the pump's DC-coupled drive, started from vpre at +99.3 ps, was locked by
the bench's rule and ended with a residual of 19.89 ps over its last 16 cycles (137 minutes on one core for
the whole run, beside other work). It ran 250 ns, 126 reference cycles, while the model comparison needs
150, so the model was not compared with it. `make lock-whole` now runs 300 ns.

## Set-up

The project needs `signoff`, the sign-off command of this machine's image, together with ngspice 45,
Icarus Verilog 13, Yosys, OpenROAD with the stock flow (ORFS) in `$FLOW_HOME`, KLayout and the IHP SG13G2 kit
under `$PDK_ROOT`. The Python packages are numpy, pytest,
matplotlib and cocotb (`requirements.txt`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. Until every part is built, CI ends with `SIGNOFF OPEN`, and everything that fails stands in
`signoff/pending`.

Main job, the lock bench at the typical corner:

    make deps lock

It runs the lock bench at typ and prints its rows, including the model's agreement. It was last run on its
own on a fresh clone of 6fafcaf. In the CI run of 5d52788 the same bench at typ met lock_typ, lock_corners
(residual -2.17 ps), lock_cycles (first errors +39.3 and -40.6 ps), model_agreement (3.4 %) and power
(54.57 mW) in 31.5 minutes and 28.9 core-minutes beside the other benches.

Tests, the unit tests, the VCO core's layout and then `signoff run` over both configurations, the loop's
and the drawn core's:

    make deps test

`signoff run` also plants the faults of `tests/faults/` in copies of the project, each a patch whose first
line says that it is a deliberate test bug, and fails unless every one is caught: a PFD reset device a tenth
of its width (pulse_width), a loop filter resistor a tenth of its length (lf_zero), a lock tolerance turned
round in the logic (logic_bench) and a bank switch gate left unwired in the core's layout (DRC).

One bench at one corner: `make model`, `make vco`, `make pump` (each with `CORNER=slow` and so on),
`make quad` (slow, 20 samples), `make stress` (fast, 125 C) and `make logic`. `make lock-whole` runs the
whole transistor settling run (over two hours). `make fit` reruns the phase-noise sweep and writes
`model/pn_table.csv` and `rtl/pn_coef_pkg.sv` (37 minutes on 3 processes for its 40 points). `make tuning`, `make
noise-plots` and `make plots` redraw the plots in `doc/plots/`. `make flow` runs the logic through the stock OpenROAD flow into `build/flow` (about 9 minutes on two
threads, `doc/notes/flow-two-threads.md`). `make rtl-check` synthesises the logic with
Yosys and fails on a latch. `make layout` writes the VCO core's GDS to `build/gds/`, `make layout-signoff`
runs its configuration alone and `make layout-plot` redraws its plot. `python3 benches/hand.py DECK --corner typ` runs any block deck by hand.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, and the levels above them (`vco.sp`, `pll.sp`) |
| benches/ | block benches, the loop decks (`loop_decks.py`), the lock bench (`lock.py`), the model comparison and bench (`model_compare.py`, `model_bench.py`), bench aids in `behav/` |
| model/ | loop model, closed form, noise estimate, predictor fit and the benches' measurements |
| layout/ | the VCO core's layout script, its plot script and the core's bench deck |
| rtl/, tb/ | logic, and its cocotb bench and Icarus reset test |
| flow/ | the logic's configuration of the stock OpenROAD flow, its constraints and the flow bench |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | datasheet, plots, design review table, block notes, design-failure notes |
| tests/ | unit tests, their cases and the planted faults |
