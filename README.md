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
cocotb against the Python loop model in `model/`. In the transistor decks the codes still come from kit tie
cells through kit buffers. The VCO core is not drawn yet, so every figure comes from the schematic or the
model.

The loop filter counts the VCO's control port, about 3 pF behind 0.5 kohm with its pole near 100 MHz
(I_p 200 uA, I_i 20 uA, R 6 kohm, C1 80 pF, C2 0.5 pF). The varactor is split into five staggered slices,
so that local K_v stays within 2 to 1 over the locking range of every corner, and four of them have their
wells on vwell, a reference of the bias block, not on vdd. The VCO's tail is a x48 mirror behind an RC
filter of about 260 kHz. The PFD is built of transistors with equal loads on its four outputs, and ref and fb
reach it through two equal kit buffers. Both pumps switch their up and down currents at the output, each
switch pair driven by a DC-coupled current-mode stage, with a replica amplifier holding the dump node at vc.
The counter's window stages that rest longer than about 50 ns are static, and the logic counts a window
again when its done comes early, late or never.

## Results

Each figure names the run that made it and whether it comes from the schematic or the model. The figures
come from `signoff run signoff/goulitclock.toml` in `.ci/run` on a clean clone of commit 740d026 with an
empty HOME, on 8 cores. `.ci/run` took 53 minutes, 50 of them in `signoff run`, while `make lock-whole` ran
on one more process beside it at the lowest priority. It ended SIGNOFF OPEN: every missed row stands in
`signoff/pending` with its best figure.

| row | limit | typ | slow | fast | run, source |
|---|---|---|---|---|---|
| lock_typ, lock_corners: settled and in lock | 1 | 1 | 1 | `lock`, settling run, schematic and bench aid |
| settling residual, last 16 of 150 cycles | -35.06 ps | -24.78 ps | -42.76 ps | `lock`, settling run |
| lock_cycles: 32 VCO cycles a reference cycle, right sign | 1 | 1 | 1 | `lock`, early and late runs, whole transistor deck |
| model_agreement, step error | 1.4 % | 0.9 % | 13.3 % | `lock`, early minus late run against the model, 11 cycles |
| power, both supplies, lane loads | 48.57 mW | 38.25 mW | 61.37 mW (run with a stuck up current, below) | `lock`, early run, schematic (row at typ, at most 60 mW) |
| band found, K_v at 16 GHz | 7, 561 MHz/V | 3, 660 MHz/V | 11, 469 MHz/V | `lock`, band search and VCO fit |
| vco_low, lowest frequency at -40 / 125 C | at most 15.6 GHz | 14.58 / 14.53 GHz | 14.02 / 13.94 GHz | 15.24 / 15.20 GHz | `vco`, schematic |
| vco_high, highest frequency at -40 / 125 C | at least 16.4 GHz | 17.49 / 17.34 GHz | 17.04 / 16.89 GHz | 17.99 / 17.86 GHz | `vco`, schematic |
| vco_overlap, smallest band overlap at -40 / 125 C | at least 1 MHz | 366 / 282 MHz | 370 / 339 MHz | 295 / 232 MHz | `vco`, schematic |
| vco_kv_span (own), local K_v over the locking range | at most 2 | 1.43 (461 to 657 MHz/V) | 1.56 (471 to 733 MHz/V) | 1.52 (376 to 572 MHz/V) | `vcogain`, schematic |
| vco_reach (own), band steps over the window | at least 2.5 | 3.30 | 3.30 | 3.19 | `vcogain`, schematic |
| vco_port_pole (own), control port | at least 80 MHz | 105 MHz (3.00 pF) | 89 MHz (3.18 pF) | 124 MHz (2.83 pF) | `vcogain`, AC run, schematic |
| static_phase, worst of vc 0.4, 0.9, 1.4 V | at most 30 ps | 23.8 ps | 33.6 ps (missed) | 35.0 ps (missed) | `pump`, schematic |
| static_phase_mismatch (own), 20 samples | at most 30 ps | | 26.7 to 41.4 ps (missed in 17) | | `pumpmm`, schematic |
| pulse_width (own), up and dn at zero error | 100 to 150 ps | 93.7, 108.0 ps | 122.9, 143.4 ps | 70.9, 80.1 ps | `pump`, schematic (judged at slow) |
| ref_spur | at most -40 dBc | | -59.1 dBc | | `pump`, ripple and K_v of the VCO's netlist, schematic |
| quad_error, 20 samples | at most 2 deg | | 0.10 to 3.07 deg (missed in 4) | | `quad`, schematic |
| duty_low / duty_high, 20 samples | 48 to 52 % | | 48.67 / 51.33 % | | `quad`, schematic |
| bandwidth, over the locking range | 3 to 8 MHz | 4.68 to 6.22 MHz | 4.28 to 5.86 MHz | 3.50 to 5.52 MHz | `model`, closed form with fitted parameters |
| peaking, over the locking range | at most 1.5 dB | 0.92 dB | 0.94 dB | 1.31 dB | `model`, closed form with fitted parameters |
| jitter, 10 kHz to 100 MHz | at most 1.5 ps | 0.201 ps | 0.248 ps | 0.150 ps | `model`, an estimate from the ISF and `.noise` |
| cold_start | at most 30 us | 24.96 us | 26.35 us | 24.96 us | `model`, logic RTL against the model |
| stress_lv_mos / stress_hv_mos | 1.65 / 3.3 V | | | 1.93 (missed) / 2.49 V at 125 C | `stress`, schematic |
| stress_hbt_vcb / veb / vce | 3.8 / 1.0 / 1.6 V | | | 2.01 / 0.82 / 1.50 V at 125 C | `stress`, schematic |
| cp_rail_stress (own), pump with vc and vi at a rail | at most 1.65 V | | | 1.53 V at 125 C | `cpstress`, schematic |
| logic_bench / logic_cases / logic_reset | 0 / at least 5 / 0 | 0 / 13 / 0 | | | `logic`, RTL in Icarus |

The model rows come from the closed form and the edge-by-edge model, fitted at each corner to runs of the
same netlists (`doc/blocks/model.md`). Their pump gains are read as charge per cycle of the PFD and
pumps, with both up pairs of the pump started idle. Without that start the operating point put the
proportional up pair in a third steady state at typ and 0.4 V, with the whole up current flowing into vc,
and the gains scattered (`doc/notes/cp-up-gate-state.md`, row P2 of `doc/design_review.rst`). That state is
a fault of the pump that is not mended yet and stands in `signoff/pending`. The jitter estimate leaves out
the div2 and divq latches, the TSPC divider and the PFD's flops.

The whole transistor settling run does not fit in the 30 minutes a corner that a bench may take, so the
lock bench uses the two runs that the specification allows. The settling run has the behavioural
oscillator and divider (`benches/behav/vco_divider.sp`), fitted at the corner to the transistor VCO and
presenting its control port, with the bias, reference buffer, PFD, pumps and loop filter as transistors.
The early and late runs are the whole transistor deck for ten reference cycles, with vc and vi at the lock
voltage found on the same deck and the reference aimed 40 ps ahead of, or behind, the first fb edge of a
warm-up run. The lock bench took 32, 35 and 38 minutes at typ, slow and fast, under its 45-minute limit.

The early and late runs land away from their aim. At slow and fast they start near +18 and -62 ps, but at
typ near +329 and +249 ps, after the first fb edge of the warm-up, whose pump is disabled and whose PFD has no
`.ic`. The runs with the pump enabled and the PFD started idle come out of a different operating point, and
their first fb edge at typ comes about 290 ps later. The cause in the divider's start is not confirmed
(`doc/notes/pfd-start-state.md`). At fast both runs drift by about -35 ps a cycle, because their operating
point puts the pump's proportional up pair in its third steady state and the up current flows into vc
without stop: vc runs from 0.905 V to the rail within 10 ns (`doc/notes/cp-up-gate-state.md`). The count
and the sign of the correction are judged on the difference of the two runs, which both offsets and that
current share, so the row holds, but the runs do not start in lock at typ and do not show a working pump at
fast. Starting the up gates idle through `.ic` mended fast but moved the slow runs' start by about 500 ps
and failed the row at slow, so it was taken back, and the fast case stands in `signoff/pending`.

`make lock-whole` runs the settling on the whole transistor deck instead. It is not part of CI. It was run
at typ from commit 95cf53f, whose circuits and whole deck are those of the present commit:

| whole transistor settling run at typ | value |
|---|---|
| run | `make lock-whole` from commit 95cf53f, 2026-12-21, 201.1 minutes for the 250 ns transient on one core (beside a CI run for most of it) |
| phase error, fb minus ref, first reference cycle | +388.3 ps (aimed at +100 ps; the same start offset as the early and late runs at typ) |
| zero crossing | after 34 reference cycles (68 ns) |
| largest overshoot | -81.0 ps, near 124 ns |
| last 16 cycles | -51.5 to -43.3 ps, mean -47.19 ps, still rising by about 0.5 ps a cycle |
| locked, by the bench's rule (last 16 cycles within 50 ps and within 10 ps of each other) | 0: two of the last 16 cycles lie beyond -50 ps |
| model from the run's first error, largest difference over 126 cycles | 10.0 % of the first error (38.8 ps) |

The run had not settled by the bench's rule at 250 ns, because it started almost four times further out
than aimed. The loop model, fitted at typ and started from the run's first error, follows it
(`doc/plots/lock_model_whole_typ.png`); `doc/plots/lock_typ.png` draws it beside the settling run of the CI
run of 740d026. The earlier run, from b47cf5e before the staggered varactor, the transistor PFD, the
steered pump and the fb buffer, locked from +80.3 ps with a residual of -41.51 ps.

## Set-up

The project needs `signoff`, the sign-off command of this machine's image, together with ngspice 45,
Icarus Verilog 13, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are numpy, pytest,
matplotlib and cocotb (`requirements.txt`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. Until every part is built, CI ends with `SIGNOFF OPEN`, and everything that fails stands in
`signoff/pending`.

Main job, the lock bench at the typical corner:

    make deps lock

It runs the lock bench at typ and prints its rows, including the model's step agreement. On a fresh clone
of b55ccaa with an empty HOME it took 16 minutes, met lock_typ, lock_corners, lock_cycles,
model_agreement (1.4 %) and power (48.57 mW), and exited 0.

Tests, the unit tests and then `signoff run` over the whole configuration:

    make deps test

One bench at one corner: `make model`, `make vco`, `make pump` (each with `CORNER=slow` and so on),
`make quad` (slow, 20 samples), `make stress` (fast, 125 C) and `make logic`. `make lock-whole` runs the
whole transistor settling run (over two hours). `make fit` reruns the phase-noise sweep and writes
`model/pn_table.csv` and `rtl/pn_coef_pkg.sv` (37 minutes on 3 processes for its 40 points). `make tuning`, `make
noise-plots` and `make plots` redraw the plots in `doc/plots/`. `make rtl-check` synthesises the logic with
Yosys and fails on a latch. `python3 benches/hand.py DECK --corner typ` runs any block deck by hand.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, and the levels above them (`vco.sp`, `pll.sp`) |
| benches/ | block benches, the loop decks (`loop_decks.py`), the lock bench (`lock.py`), the model comparison and bench (`model_compare.py`, `model_bench.py`), bench aids in `behav/` |
| model/ | loop model, closed form, noise estimate, predictor fit and the benches' measurements |
| rtl/, tb/ | logic, and its cocotb bench and Icarus reset test |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | datasheet, plots, design review table, block notes, design-failure notes |
| tests/ | unit tests, their cases and the planted faults |
