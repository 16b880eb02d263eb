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
filter of about 260 kHz, run at the logic's reset tail code 5, which keeps the extracted core's
collector-base junction from conducting at fast. The tank coil is a 0.381 nH pi model. Every deck that
holds the VCO carries one set of route estimates for its collector, tank and detector routes (`vco_routes`
in `spice/vco.sp`, `doc/notes/vco-route-loads.md`), and the coil was moved from 0.396 nH to keep the band
plan inside the range with them (`doc/notes/vco-band-plan-routes.md`). The PFD is built of transistors with equal loads on its four outputs, and ref and fb
reach it through two equal kit buffers. Both pumps switch their up and down currents at the output, each
switch pair driven by a DC-coupled current-mode stage, with a replica amplifier holding the dump node at vc.
The counter's window stages that rest longer than about 50 ns are static, and the logic counts a window
again when its done comes early, late or never.

## Results

Each figure names the run that made it and whether it comes from the schematic or the model. Unless a row
says otherwise, the figures come from `signoff run signoff/goulitclock.toml` in `.ci/run` on a clean clone of
commit a4067d8 with an empty HOME, on 8 cores with nothing else running (2026-12-21). That run took 25
minutes (19 in the loop configuration's benches, 5 in its three planted faults and under a minute in the
drawn core's configuration), and both configurations, the loop's and the drawn VCO core's, ended SIGNOFF
OPEN. Every figure of the rows that cc9c4b3 already had came out the same as in its CI run, which took
about 60 minutes on a busier machine. The clean-clone `.ci/run` of 419aafb (2026-12-22, 8 cores, nothing
else running) took 43.5 minutes with the benches' simulations held to the cores (`benches/cores.py`) and
ended SIGNOFF OPEN for the loop and SIGNOFF PASS for the drawn core; the rows that name it come from that
run. The runs of d4a0a0b and 3ed1dee, with spare cores shared between the long benches, took 38.5 and
36.2 minutes, and signoff's table of figures (spec/values.csv) came out the same as in the run of 419aafb.
Every missed row stands in `signoff/pending` with its best figure.

| row | limit | typ | slow | fast | run, source |
|---|---|---|---|---|---|
| lock_typ, lock_corners: settled and in lock | 1 | 1 | 1 | 1 | `lock`, settling run from vpre, schematic and bench aid |
| settling residual, last 16 of 500 cycles | within 30 ps | 6.19 ps | 21.85 ps | -0.44 ps | `lock`, settling run from vpre, extracted core, CI run of 5d898d7 |
| lock_cycles: 320 +- 1 tank edges, first error within 20 ps of +-40 ps, vi with the sign | 1 | 1 (319, 319; +39.3, -40.6 ps) | 1 (320, 320; +39.7, -40.1 ps) | 1 (319, 319; +38.8, -41.1 ps) | `lock`, ten cycles on transistors with the counter as the load of its inputs, extracted core, CI run of 419aafb |
| model_agreement, largest difference over both settling runs | at most 20 % | 3.7 % | 7.2 % | 14.6 % | `lock`, model from the charge table against the settling runs, extracted core, CI run of 419aafb |
| power, both supplies, lane loads | at most 60 mW at typ | 54.63 mW | not run | not run | `lock`, whole-deck power run at typ, extracted core, CI run of 419aafb (54.62 mW from the whole-deck early run in the CI run of 5d898d7; 42.52 and 69.12 mW at slow and fast there) |
| band found, K_v at 16 GHz | | 8, 518 MHz/V | 4, 609 MHz/V | 13, 443 MHz/V | `lock`, band search and VCO fit |
| vco_low, lowest frequency at -40 / 125 C | at most 15.6 GHz | 14.79 / 14.69 GHz | 14.20 / 14.08 GHz | 15.45 / 15.36 GHz | `vco`, extracted core, CI run of 3485c6e |
| vco_high, highest frequency at -40 / 125 C | at least 16.4 GHz | 17.09 / 16.93 GHz | 16.66 / 16.50 GHz | 17.56 / 17.42 GHz | `vco`, extracted core, CI run of 3485c6e |
| vco_overlap, smallest band overlap at -40 / 125 C | at least 1 MHz | 229 / 172 MHz | 264 / 236 MHz | 175 / 124 MHz | `vco`, extracted core, CI run of 3485c6e |
| vco_kv_span (own), local K_v over the locking range | at most 2 | 1.765 | 1.468 | 1.954 | `vcogain`, extracted core, CI run of 5d898d7 |
| vco_reach (own), band steps over the window | at least 2.5 | 2.70 | 2.78 | 2.90 | `vcogain`, extracted core, CI run of 5d898d7 |
| vco_port_pole (own), control port | at least 80 MHz | 110.0 MHz | 93.2 MHz | 129.9 MHz | `vcogain`, AC run, extracted core, CI run of 5d898d7 |
| vco_pushing (own), pushing from vdd over K_v | at most 0.1 | 0.607 (missed) | 0.181 (missed) | 0.663 (missed) | `vcogain`, extracted core, CI run of d4a0a0b (0.658 at fast in the CI run of 5d898d7) |
| static_phase, worst of vc 0.4, 0.9, 1.4 V | at most 30 ps | 10.54 ps | 7.33 ps | 14.13 ps | `pump`, schematic |
| static_phase_mismatch (own), 20 samples | at most 30 ps | | 3.48 to 15.36 ps | | `pumpmm`, schematic |
| pulse_width (own), up and dn at zero error | 100 to 150 ps | 97.2, 99.9 ps | 129.7, 133.2 ps | 72.6, 74.5 ps | `pump`, schematic (judged at slow) |
| pump_quiet_current (own), after enable, supply ramp and held up | at most 50 nA | 9.09 nA | 6.76 nA | 3.28 nA | `pump`, schematic |
| ref_spur | at most -40 dBc | | -60.02 dBc (K_v 446 MHz/V) | | `pump`, ripple on the schematic, K_v of the extracted core, CI run of 3485c6e |
| quad_error, 20 samples | at most 2 deg | | 0.065 to 2.952 deg (missed in 1) | | `quad`, extracted core, CI run of 419aafb (0.066 to 2.685 deg, missed in 2, on the schematic core in the CI run of c92d1e0) |
| duty_low / duty_high, 20 samples | 48 to 52 % | | 48.92 / 51.08 % | | `quad`, extracted core, CI run of 419aafb |
| bandwidth, over the locking range, pump gains near lock | 3 to 8 MHz | 3.09 to 5.71 MHz | 3.36 to 5.63 MHz | 2.79 to 5.56 MHz (missed) | `model`, closed form fitted to the extracted core's runs, CI run of 3485c6e |
| peaking, over the locking range, pump gains near lock | at most 1.5 dB | 1.15 dB | 0.93 dB | 1.46 dB | `model`, closed form fitted to the extracted core's runs, CI run of 3485c6e |
| jitter, 10 kHz to 100 MHz | at most 1.5 ps | 1.377 ps | 1.339 ps | 0.385 ps | `model`, an estimate from the ISF and `.noise`, extracted core, CI run of 3485c6e |
| cold_start | at most 30 us | 15.79 us | 15.79 us | 15.79 us | `model`, logic RTL against the model, CI run of 3485c6e |
| counter_window and counter_count (own), fast 125 C 1.71/1.14 V and slow -40 C 1.89/1.26 V | exactly 512 | | 512, 512 (slow, -40 C) | 512, 512 (fast, 125 C) | `counter`, schematic |
| stress_lv_mos / stress_hv_mos | 1.65 / 3.3 V | | | 1.514 / 2.488 V at 125 C | `stress`, extracted core, pump runs with the VCO as its control port, CI run of 419aafb |
| stress_hbt_vcb / veb / vce | 3.8 / 1.0 / 1.6 V | | | 2.186 / 0.930 / 1.404 V at 125 C | `stress`, extracted core, CI run of 419aafb |
| cp_rail_stress (own), pump with vc and vi at a rail | at most 1.65 V | | | 1.510 V at 125 C | `cpstress`, schematic |
| lf_zero (own), the loop filter's zero 1/(2 pi R C1) | 270 to 500 kHz | 367.9 kHz | 298.5 kHz | 457.8 kHz | `lf`, AC runs of the filter alone, schematic, CI run of 419aafb |
| logic_bench / logic_cases / logic_reset | 0 / at least 5 / 0 | 0 / 23 / 0 | | | `logic`, RTL in Icarus |
| flow_route / flow_drc | 0 / 0 | 0 / 0 | | | `flow`, the routed logic and the kit's DRC deck without its density rules |
| setup_slow / hold_slow / setup_fast / hold_fast, 5 % derate | at least 0 ns | 6.973 / 0.480 / 11.36 / 0.082 ns | | | `flow`, OpenSTA with the flow's parasitics, CI run of 419aafb |
| logic_power (own), typ Liberty, 10 % input activity | at most 0.5 mW | 4.83 mW (missed) | | | `flow`, OpenSTA estimate, CI run of 419aafb |
| power with the logic added | at most 60 mW at typ | 59.46 mW | | | goal power_with_logic_mw, 54.63 mW of `lock` and 4.83 mW of `flow`, CI run of 419aafb |
| vco_core DRC, kit's KLayout deck | no errors | passed | | | `signoff run signoff/vco_core.toml`, drawn layout |
| vco_core LVS | match | passed | | | `signoff run signoff/vco_core.toml` on 3485c6e |
| centre_band_frequency (own), extracted core at the centre band and vc 0.9 V | 15.6 to 16.4 GHz | 15.907 GHz (band 6) | 15.897 GHz (band 2) | 15.979 GHz (band 11) | `tank` of `signoff/vco_core.toml` on 3485c6e, extracted layout |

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
with the pump enabled starts the PFD idle and the dump node at vc. In the CI run of a4067d8 the lock bench took
about 6 to 7 minutes a corner beside the other benches, against its 60-minute limit (31.1 to 33.2 minutes
in the CI run of cc9c4b3, on a busier machine).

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
own on a fresh clone of 6fafcaf. In the CI run of a4067d8 the same bench at typ met lock_typ, lock_corners
(residual 5.83 ps), lock_cycles (first errors +39.2 and -40.8 ps), model_agreement (3.5 %) and power
(57.42 mW) in about 6 minutes beside the other benches.

Tests, the unit tests, the VCO core's layout and then `signoff run` over both configurations, the loop's
and the drawn core's:

    make deps test

`signoff run` also plants the faults of `tests/faults/` in copies of the project, each a patch whose first
line says that it is a deliberate test bug, and fails unless every one is caught: a PFD reset device a tenth
of its width (pulse_width), a loop filter resistor a tenth of its length (peaking), a lock tolerance turned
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
