# model

The loop model is an edge-by-edge time-domain model of the loop in Python (`model/loop.py`), with a
linear phase-domain form of the same loop beside it (`model/closed_form.py`). Every parameter is taken
from short transistor runs of the blocks at the corner (`model/loop_fit.py`, decks in
`benches/loop_decks.py`). The model bench judges bandwidth, peaking, jitter and cold start with it, and the
lock bench compares it with the settling runs after a phase step and after a frequency step.

## Time-domain model

The state is the VCO's phase, the PFD's two flops and three node voltages: vc (C2), vi (C1) and the
varactor gate behind the control port (cport behind rport). The VCO's frequency is read from the tuning
table at the gate node's voltage, and the divider gives one fb edge every 32 VCO cycles.

Between two events every pump current is constant, so the network is linear and is advanced exactly.
We write it as C dx/dt = -G x + b and take the eigenvectors of C^-1/2 G C^-1/2, which gives real decaying
modes (one of them at zero while the preset is open). The VCO's phase over the same span is the integral
of the tuning table at the gate's voltage, taken by eight-point Gauss quadrature on the exact gate
trajectory. An fb edge inside the span is found by Newton's method on that integral.

The events are the ref edges (every 1/f_ref), the fb edges and the PFD's reset. A ref edge sets up and an
fb edge sets dn, and once both are set they clear `pulse` later. Edges that arrive while the reset is
pending are lost, as they are in the flops. `skew` delays the dn flop behind its fb edge (or the up flop,
when negative), which is how the fitted model carries the PFD's null offset. While up is set the
proportional pump drives ip_up into vc and the integral pump ii_up into vi, and while dn is set they draw
ip_dn and ii_dn. leak_vc and leak_vi flow whenever the pumps are enabled. At each reset the
pair's phase error, taken back to the PFD's inputs, picks an extra charge from the table
`charge_errors`, `charge_vc` and `charge_vi` (linear between rows, held beyond them), which is added
to vc and vi at once. The out-of-window flag is set
when the second edge of a pair comes more than `window` after the first, or when the same side is set
twice.

| call | does |
|---|---|
| `Loop(parameters, band, vc, vi, phase, reference)` | starts with the gate at vc, the PFD idle and the first fb edge `phase` after the first ref edge (s, fb minus ref), and moves ref edge k by `reference[k - 1]` where given |
| `preset(volts)` | closes the preset switches (rpreset_vc, rpreset_vi) to volts and stops the pumps |
| `release()` | opens them, and the pumps follow the PFD from the next edge |
| `run(cycles)` | returns, at each ref edge, the phase error (s), vc, vi and whether the flag was raised in that cycle |
| `count(cycles=512)` | fb edges from one ref edge to the one `cycles` later |
| `clear()` | clears the sticky flag `outwin` |

The phase error at a ref edge is the time by which the fb edge of the same index is late, taken from the
VCO's phase and wrapped to half a cycle. It is measured as the lock bench measures transistor runs.

| parameter | meaning | source at the corner |
|---|---|---|
| f_ref, ratio | 500 MHz, 32 | |
| ip_up, ip_dn, ii_up, ii_dn | pump gains | net charge per cycle with fb 20 ps late and early against zero error, pfd into cp, vc and vi held at 0.4, 0.9 and 1.4 V (the slope near lock, `doc/notes/model-small-signal-gain.md`) |
| leak_vc, leak_vi | current between pulses | the same run's charge at zero error, less what its own up and dn pulses give |
| charge_errors, charge_vc, charge_vi | charge per cycle beyond the rectangular pulses, against the phase error | the lock bench only, from the settling runs' charge table (below), which also gives their pump gains, pulse and skew, with no leak |
| pulse, skew | shorter of the up and dn widths at zero error, and their difference | refbuf and a TSPC divider clocked at 4 GHz into pfd and cp |
| window | smallest error that sets the flag | pfd alone, errors of 150 to 450 ps each way |
| r, c1, c2 | filter, with the idle pump and the 5 fF wire estimate in C2 | AC run of cp and lf at 10 MHz, each node driven in turn |
| rpreset_vc, rpreset_vi, vpre | preset switches and level | DC run of lf with preset high, and the bias block's operating point |
| rport, cport | control port | `Bench.port_fit`, AC run of the loaded VCO at 10 MHz |
| tuning | frequency against band and vc | 1.2 ns runs of the loaded VCO (below) |

The pump currents are taken at the vc of use, linear between the three measured voltages.

## Closed form

The closed form is the phase-domain loop with the PFD read as a continuous detector (I e / T_ref). The
control port is included and sampling is left out, which holds while the bandwidth stays near a
hundredth of the reference. With the gate voltage

    gate = R (I_p (1 + s R C1) + I_i) / det(s)
    det(s) = ((1 + s R C2)(1 + s tau) + s R C_port)(1 + s R C1) - (1 + s tau),   tau = R_port C_port

the loop gain is L(s) = K_v gate / (N s), with I_p and I_i the means of the up and dn currents. Bandwidth
is the -3 dB frequency of L/(1 + L) and peaking its largest gain. The step response of the phase error is
the sum of residues of 1 / (s (1 + L)) at the closed loop's poles.

The unit tests (`tests/test_loop.py`) hold the closed form to the figures of review finding R1 and to the
slow port of R9, and hold the time-domain model to the closed form:

| case | check |
|---|---|
| fixed filter of R1 (150 uA, 15 uA, 10 kohm, 35 pF, 0.5 pF) | 3.5 and 7.1 MHz, 1.03 and 0.60 dB at 375 and 750 MHz/V |
| misplaced zero of R1 (225 uA each, 10 kohm, 16 pF, 0.8 pF) | 5.6 and 10.3 MHz, 3.0 and 2.1 dB at 300 and 600 MHz/V |
| slow port of R9 (2.93 pF behind 10 kohm) | 3.7 and 5.9 dB of peaking |
| 50 ps step, R1's filter and the present one | time-domain error within 1 % of the step of the closed form, shifted by half a cycle |
| wrong pump (I_p 1.5 or 0.5 times, pumps swapped) | the same comparison misses by more than 5 % |
| one pulse with R open | each node takes its own pump's charge |
| pump mismatch, skew, leak | the settled error matches the charge balance in both signs |

The time-domain response leads the closed form by half a reference cycle, because the pump's charge lands
at each edge while the closed form spreads it over the cycle.

## Model bench

`python3 benches/model_bench.py` (bench `model`) measures the blocks at the corner, fits the
parameters, writes them to `loop_parameters.json` in its folder and prints the figures below. The
decks are built in `benches/loop_decks.py`, and the fit from the block runs is in
`benches/model_compare.py`, which the lock bench shares.

The VCO is read in 1.2 ns runs with a 10 mA kick that starts the tank near its final swing, 12 cycles from
the sixth. At typ this reads within 3 MHz of the 3 ns runs of the lock bench, and K_v over the window
within 0.3 %. We read bands 4, 8 and 12 at 0.9 V and the bands next to the nearest estimate, then the band
nearest 16 GHz every 0.1 V from 0.4 to 1.4 V (`doc/notes/model-tuning-grid.md`). Every band that the
varactor's reach may bring into 15.6 to 16.4 GHz is read at 0.4 and 1.4 V, and one band beyond each end of
the range is read at the end that proves it outside. In 1/f^2 every band is the nearest band's curve
scaled and shifted, fitted to its own points. Bands that were not read over the window are extrapolated
along the code. They serve only the band search of the cold start and never enter bandwidth or peaking.

Bandwidth and peaking come from the closed form at every point of the locking range (every band read over
the window and every vc in 25 mV steps whose frequency lies in 15.6 to 16.4 GHz), with local K_v from the
table and the pumps at that vc. `bw_mhz` is printed twice, for the narrowest and the widest point, so
both ends of the row are judged. Jitter comes from `model/noise.py` and cold start from
`tb/cold_start.py` with the fitted parameters. The noise runs need only the lock point of the tuning, so
they start as soon as the tuning is read, beside the pump, PFD and filter runs, and the estimate is put
together once the loop is fitted. A figure whose part is missing is not printed. The bench ends with
bench_minutes and bench_cpu_minutes, its wall time and the core-minutes of the bench and its ngspice
runs, and each run leaves its own core and wall seconds in `cost.txt` in its folder.

## Model agreement

The lock bench compares the model with two settling runs at the corner. Both have the bench aid's
oscillator and dividers (`benches/behav/vco_divider.sp`), fitted to the loaded VCO at the corner, with
the bias, reference buffer, PFD, pumps and filter as transistors. The aid follows its fitted law within
2.5 ps over 150 fb edges, so the runs judge the phase path and the filter against the model.

| run | start | length | what it holds |
|---|---|---|---|
| `phase` | vc and vi at the lock voltage, fb 100 ps late | 152 cycles | a phase step |
| `settle` | vc and vi at vpre, fb 100 ps late | 500 cycles | a frequency step of K_v (v_lock - vpre) with the phase step |

The model of both runs takes its pumps from one charge table, made on the runs' own deck with vc and
vi starting halfway between vpre and the lock voltage (`Bench.charge_table`). Tables at the middle of
each run's own span gave gains within 0.3 % of each other at typ and slow, so one serves both. The
aid runs there at exactly 16 GHz whatever vc, and the
reference edges are moved so that fb lags ref by -150, -80, -40, -20, -10, -5, 0, 5, 10, 20, 40, 80
and 150 ps in turn, five cycles each and in that order. The last cycle of each error is read: its
error from the edges at the PFD and the net charge into vc and vi over one period from 0.6 ns before
the fb edge. Holding each error for five cycles lets the replica amplifier trim the up source, as it
does while the loop corrects, and vc on the filter carries each pulse's ripple into that trim. From
the table (`loop_fit.charge_curve`):

- ip_up, ii_up and ip_dn, ii_dn are the slopes from the row nearest zero error to each end,
- pulse and skew come from that row's up and dn widths,
- whatever these rectangular pulses do not give at each row is the extra charge, so the model meets
  every row of the table, and there is no leak.

The model starts from each run's vc and vi and its first phase error, and its ref edges move as the
run's own did. The reference buffer's coupling settles over the first tens of cycles, so its edges at
the PFD arrive about 10 ps earlier by the end of a run while the source keeps time
(`loop_fit.reference_drift`). `step_error_pct` is the largest difference between the model's and the
run's phase errors over the whole run, as a share of the run's largest phase error, worst of the two
runs. A run shorter than 150 cycles is refused. The unit tests hold that pumps at half and twice the
fitted gains and charges miss by more than 20 % in both runs (`tests/test_loop_fit.py`).

Both runs start the PFD idle and the pump's dump node at vc through `.ic` (`Bench.start_state`), and
the aid's first fb edge comes in the first half period, so fb starts low and sets no flop in the
operating point. The aid's fb edge is the 10 to 90 % rise of fb that the lock bench's warm-up measures
on the whole deck at the corner.

## Results

The figures below come from the model bench in the clean-clone CI run of commit 740d026 (`signoff run`,
bench `model` at each corner), on the schematic of every block. They were read with the pump gains
at +-150 ps. The model bench now reads them at +-20 ps, near lock, and its figures from the clean-clone CI
run of 0a23960 are in `doc/notes/model-small-signal-gain.md`. Since commit 63e7bee the bench fits the loop
to runs on the extracted VCO core. Its bandwidth, peaking and cold start there, from the CI run of
3485c6e, are in the README and the datasheet. The CI run of 5d52788, with the route estimates, the 0.381 nH coil
and the pumps at code 3, read 3.35 to 6.39, 3.63 to 6.12 and 3.03 to 6.43 MHz, 1.09, 0.88 and 1.37 dB and a
jitter of 0.250, 0.461 and 0.206 ps at typ, slow and fast (`doc/blocks/noise.md`).

| figure | typ | slow | fast |
|---|---|---|---|
| points of band and vc in the locking range | 208 | 178 | 239 |
| local K_v over the locking range | 468 to 633 MHz/V | 504 to 686 MHz/V | 356 to 554 MHz/V |
| control port | 3.057 pF behind 491 ohm | 3.207 pF behind 551 ohm | 2.917 pF behind 425 ohm |
| ip_up at 0.4, 0.9, 1.4 V | 243.2, 248.3, 223.5 uA | 200.0, 206.3, 190.6 uA | 292.0, 298.9, 258.8 uA |
| ip_dn at 0.4, 0.9, 1.4 V | 224.3, 224.2, 214.2 uA | 196.3, 198.0, 193.5 uA | 251.6, 253.3, 237.7 uA |
| ii_up at 0.4, 0.9, 1.4 V | 23.4, 23.8, 16.2 uA | 19.4, 19.6, 12.0 uA | 28.0, 28.5, 20.2 uA |
| ii_dn at 0.4, 0.9, 1.4 V | 21.3, 21.3, 19.0 uA | 18.6, 18.7, 16.7 uA | 24.0, 24.1, 21.0 uA |
| charge into vc at zero error, 0.4, 0.9, 1.4 V | 9.45, 8.83, -1.20 fC | 7.37, 5.55, -3.46 fC | 12.00, 11.62, 0.53 fC |
| pulse at zero error | 87.2 ps | 118.1 ps | 63.2 ps |
| R, C1, C2 | 5.979 kohm, 80.08 pF, 0.477 pF | 6.131 kohm, 88.10 pF, 0.665 pF | 5.056 kohm, 72.05 pF, 0.364 pF |
| bandwidth, narrowest and widest | 4.68 MHz (band 7, 0.475 V), 6.22 MHz | 4.28 MHz (band 7, 1.4 V), 5.86 MHz | 3.50 MHz (band 12, 0.475 V), 5.52 MHz |
| peaking, most | 0.92 dB (band 7, 0.475 V) | 0.94 dB (band 1, 0.825 V) | 1.31 dB (band 12, 0.475 V) |
| jitter, 10 kHz to 100 MHz, an estimate from the ISF and .noise | 0.201 ps | 0.248 ps | 0.150 ps |
| cold start, logic RTL against the model | 24.96 us | 26.35 us | 24.96 us |
| CPU of the model bench | 14.4 core-minutes | 20.4 | 15.1 |

The pump deck starts both up pairs of the pump idle through `.ic`, as it starts the PFD idle. Before that,
its operating point put the proportional up pair in its inverted state at typ and 0.4 V: the up gain read
a tenth of the down gain there, the charge at zero error 548 fC a cycle into vc, and the gains at slow and
fast scattered as widely, so that bandwidth reached 10.08 MHz and peaking 2.65 dB at slow and the cold
start at slow did not lock (clean-clone CI run of fc88905; `doc/notes/cp-up-gate-state.md`). In the run of
740d026 the phase-path deck's operating point at slow passed only on a retry: with gmin 1e-11 at 0.9 V in
the model bench, and without the bias nodeset at 0.854 V in the lock bench. Whether the gates' `.ic` made
that deck harder to solve was not checked.

The jitter estimate at typ is led by the bias (0.161 ps), the pumps (0.093 ps), the VCO and the feedback
chain (0.050 ps each).

The lock bench's comparison (row model_agreement) over the whole settling runs, from `signoff sim` of
the lock bench at commit 4b86981 with two workers, schematic (2026-12-21). That code made one charge
table for each run. With one table for both (commit e177fcb) the bench at slow read the same 4.6 and
5.4 %, and the recorded phase step at typ reads 4.7 % with either table.

| corner | phase step | frequency and phase step from vpre | zero of the charge table | phase step, run's residual and model's last error | from vpre, run's residual and model's last error |
|---|---|---|---|---|---|
| typ | 4.7 % | 4.5 % | +3.1 ps | +0.63 and -0.07 ps | +5.64 and +3.88 ps |
| slow | 4.6 % | 5.4 % | +9.5 ps | +8.47 and +8.46 ps | +16.75 and +14.86 ps |
| fast | 4.0 % | 3.6 % | +3.6 ps | -2.29 and -1.21 ps | +3.21 and +4.97 ps |

The typ runs with the model beside them are recorded in `tests/cases/lock_typ_phase.csv` and
`tests/cases/lock_typ_settle.csv`, and the unit tests hold that pumps and extra charges at half and
twice the fitted values read 41.0 and 48.9 % (phase step) and 55.8 and 56.6 % (from vpre) against
them. The plots in `doc/plots/` still show the model of the earlier runs.

Before the charge table, with the leak read from the pump deck, the comparison read 30.9, 36.8 and
28.2 % at typ, slow and fast (clean-clone CI run of c92d1e0), and what went wrong is in
`doc/notes/model-zero-error-charge.md`. Before the settling run got its start state, it read 68.7,
129.1 and 90.3 % (clean-clone CI run of 740d026, `doc/notes/lock-settling-start.md`). The whole
transistor settling run of `make lock-whole` at typ (commit 95cf53f, README) started at +388.3 ps,
and the model of that time started from that error stays within 38.8 ps of it over its 126 cycles,
10.0 % of the first error (`doc/plots/lock_model_whole_typ.png`). It was not compared with the charge
table model.
