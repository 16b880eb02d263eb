# noise

ngspice has no periodic noise analysis, and its devices are silent in transient. Every phase-noise and
random-jitter figure here is therefore an estimate built from two kinds of run: small charge kicks in
transients of the loaded transistor VCO, which give its impulse sensitivity function (ISF), and
`.noise` at the bias points that the circuit passes through in its cycle. The code is in
`model/noise.py` (jitter estimate) and `model/fit.py` (phase-noise table and predictor fit).

## VCO phase noise

The VCO is the lock bench's loaded VCO (`Bench.loaded_vco`: vco with its bias block, the quadrature
divider and the peak detector as loads), with vc forced. It holds the extracted core, and the `vco` level
brings the route estimates of `vco_routes`.

- A 40-cycle run at 50 steps a cycle gives the period.
- Two transients at 200 steps a cycle run side by side, one kicking tp and the other cp. Each holds 20
  warm-up cycles and then 10 triangular kicks of 10 fC (4 ps at the base), one every 8 cycles, with their
  phases spread evenly over the cycle and those of cp between those of tp. The two decks are the same up
  to their first kick, so their phases agree. The table's sweep below uses 12 kicks, 6 a node, one every 9
  cycles. The rising crossings of tp - tn of each run go into one least-squares fit: a polynomial in the
  cycle index for the slow drift of the settling bias, and one step for every kick. The five crossings
  after each kick are left out (`doc/notes/noise-isf-drift.md`). The step divided by the charge is the ISF
  in rad/C, and a Fourier series of up to three harmonics is fitted to it for each node. tn and cn take
  the ISF of tp and cp half a cycle later.
- One cycle before the first kick is sampled at 32 evenly spaced points, starting at the rising zero
  crossing of tp - tn, so both crossings are among them. The pair is balanced there, its collector
  noise is largest and so is the ISF, and points at (n + 0.5)/8 of a cycle missed them. At each point a
  `.noise` run holds tp, tn, cp, cn and vbase at their sampled values (`doc/notes/noise-frozen-coil.md`)
  and reads, at the carrier, the noise of the sum of the four held-node currents, each weighted by its
  ISF at that point.
- The mean of that density over the cycle, divided by (2 pi f)^2, is the VCO's one-sided phase
  density. L(f) is half of it.

Only white sources are counted in this part. Low-frequency noise reaches the VCO through its bias pins
(vbase, the tail current and vwell). That path is the bias block's `.noise` at vbase, at vwell loaded by
the varactor ladder, and at the output of a copy of the VCO's tail mirror with its gate filter, turned
into frequency noise by the measured pushing (Hz/V and Hz/A). The base codes are the corner's operating
codes (`model/operating_codes.csv`). The pushing from vbase and from the tail comes from two period runs,
each moving one code by 4 from the base codes (vb 12, or tail code 9; a code above 11 steps down instead),
and the pushing from vwell from a period run with 20 mV added in series with the VCO's vwell pin. Each is
compared with the period run at the base codes.

## Jitter estimate

`estimate_jitter(header, netlist, folder, parameters, workers)` runs every deck at one corner and returns
a `JitterEstimate` with the total (`total_ps`), the jitter of each source (`shares_ps`) and the
closed-loop spectra. It is `jitter_runs`, which reads only the ratio, reference and tuning of
`parameters` and runs every deck, followed by `assemble_runs`, which takes the whole loop. The model
bench starts `jitter_runs` as soon as its tuning is read, beside its pump, PFD and filter runs. The band
and vc are where the tuning table reaches `ratio * f_ref`. The loop shaping comes from the linear loop of
`model/closed_form.py`, built from the same `LoopParameters`, and every source is integrated from 10 kHz
to 100 MHz at the VCO.

| source | noise | how it reaches the output |
|---|---|---|
| VCO | ISF and frozen-point `.noise`, as above | 1 / (1 + L) |
| reference buffer | `.noise` at the self-biased trip point, divided by the slope of the first stage's output in a transient driven by a 0.4 Vpp sine from 50 ohm | one edge a reference cycle, noise above 250 MHz aliased in; N H |
| feedback converter | the same for cml2cmos, driven like the divide-by-2's output (0.35 V a leg at f_vco / 4 behind 440 ohm) | one edge of eight is used; N H |
| pumps | `.noise` of both pumps with up and dn on and vc, vi held, gated by the duty `pulse * f_ref` | each pump's own path through the filter |
| loop R and varactor gates | 4kT R of `r`, 4kT R of `rport` behind `cport` | R between the two pump paths; gate voltage through K_v |
| bias and DACs | `.noise` of vbase, of vwell and of the tail current through a copy of the VCO's tail mirror | frequency pushing from the period runs above, 1 / (1 + L) |
| lane buffer | `.noise` of the differential output at the balanced point, read at 8 GHz against the output amplitude of a transient | added at the output, no loop shaping |
| quadrature divider (divq) | clock buffer and latch outputs frozen at their crossings, as below | I edges: each edge at the output, and through div2 in the fb path (N H). Q edges: each edge at the output, and the I edges' fb part through the loop (N H). The share is the worse of I and Q |
| divide-by-2 (div2) | slave latch's output frozen at its crossing (the master's output has settled before the slave's clock edge, so it does not move the edge) | fb path only, because its outputs go to cml2cmos alone and the dummy on Q has open outputs; N H |
| TSPC divider and fb buffers | every group on the way from fbck to fbp frozen at its crossing | one edge a reference cycle; N H |
| PFD | every group from refp to up and from fbp to dn, and the ref side's kit buffer, frozen at their crossings | one edge a reference cycle on each path; N H |

### Divider and PFD edges

The dividers and the PFD switch, so they have no operating point of their own to run `.noise` at. We
freeze each stage at the moment its output crosses, in a short transient of the block driven as in the
loop:

- divq is driven at the collectors with the mean and swing that the VCO's ISF run reads there (0.243 V
  a side at typ), and carries both lane buffers with their lane loads, div2, the dummy div2 and the
  feedback converter and divider. 24 cycles at 200 steps a cycle.
- The TSPC divider is driven by the feedback converter, which is driven like the divide-by-2's output,
  and carries the fb buffers (sg13g2_buf_4, then two sg13g2_buf_2) and the PFD. 20 cycles of f_vco / 4 at
  200 steps a cycle.
- The PFD takes ref from the reference buffer, driven by the 0.4 Vpp sine from 50 ohm, through its kit
  buffer, and fb from a square through the fb buffers, rising with the sine, so both pulses are short as
  in lock. The pumps are its loads, with vc and vi held. 3.5 reference cycles at 2 ps steps.

In each noise run the stage's inputs are held by sources at their values at the crossing, the output
(or both legs of a CML output) is held where it crosses, and `.noise` reads the noise current into it.
That current i_n, acting over the time tau from the crossing of the stage's cause to its own, moves the
node's charge by i_n tau and the crossing by i_n tau / I, where I is the current into the held output.
I equals the node's capacitance times the edge's slope in the transient, and the run fails when the two
give a capacitance outside 0.5 fF to 1 pF. Noise faster than 1/tau averages out over the edge, which the
window 1 / (1 + (pi f tau)^2) stands for. For a white current of density S this gives a variance of
S tau / (2 I^2), the charge variance that the current leaves on the node over tau, divided by I^2. Edges
are taken once a reference cycle in the fb path and at every edge at the outputs, and the noise above half
that rate is aliased in, as for the reference buffer. Like the rest of this page, the result is an
estimate from `.noise` at frozen points and the edge's slope, not a periodic noise analysis.

A trip point like the reference buffer's would not do here, because the TSPC stages' dynamic nodes fall with
nothing pulling them up, and a CML latch at its crossing is held by its own regeneration, so neither
has a DC point at the crossing. The CMOS paths are found from the transient: each channel-connected
group's cause is the input that crossed mid-supply last before its output did, and the walk runs back
from fbp to fbck, from up to ref and from dn to fbp. The kit cells are read from the kit's cell library,
so each inverter of a buffer is a group of its own. The CML stages are fixed by the circuit: each
divq latch's clock gates switch it, and the buffer's bases switch the buffer. The other latches on the
same nodes are held as well, because a latch left free at DC sits in its balanced state. Each CML noise
run holds only the blocks on its output's nodes: with divq, both lane buffers, both div2 and the TSPC
divider in one deck the operating point failed at every solver setting, and it converged at the same
current once any one of them was left out.

Not covered: the reference buffer's squaring stage and output inverters (only its first stage is
counted), the timing of the pump's up and down drive stages (only the pumps' current noise is counted),
the PFD's upb and dnb paths (only up and dn are walked), and the counter's clock inputs on fbx and refx,
which only the wire estimates load. The I output's in-band part is overstated, because its output part
and its fb part are added as if unrelated, while the loop removes the in-band part of an error in its
own fb path.

## Results

Every CI run on the extracted core before commit 3646dbc printed a jitter that does not hold (1.377,
1.339 and 0.385 ps at typ, slow and fast in the CI run of 3485c6e). Its base-bias pushing run stepped vb at
a tail code of 8 while the base run took the lock bench's tail code, so it moved the tail as well, and both
pushing runs were read against the ISF run (`doc/notes/vco-tail-code-lit.md`). The jitter on the extracted
core at tail code 5, with each pushing run moving one code, reads 0.250, 0.461 and 0.206 ps at typ, slow
and fast, the bias block 0.192, 0.390 and 0.179 ps of it (CI run of 5d52788, with the route estimates and the pumps at
code 3; an estimate from the ISF and `.noise`).

The runs below were made on the schematic VCO core at tail code 8, before the route estimates, with 40
steps a cycle in the period runs, 60 in the ISF run and 100 in the latch runs, and with the pushing read
against the ISF run's frequency. The design has changed since.

### Planned loop at three corners

All figures are estimates from the ISF and `.noise`, on the schematic. The loop is the planned one
(`LoopParameters.planned`: I_p 200 uA, I_i 20 uA, R 6 kohm, C1 80 pF, C2 0.5 pF, port 3 pF behind
480 ohm, pulse 150 ps), with a tuning table measured on the loaded VCO at 0.4, 0.9 and 1.4 V in three
bands around 16 GHz. The model bench gives its own fitted parameters at each corner instead, and it was
not run here, because the lock bench's instance lines do not carry vwell yet.

Run `python3 benches/noise_plots.py --run --corner C --bands B --workers 2` from 08:43 to 08:56 UTC on
the tree committed with b1e3041 (x48 tail behind its filter, vwell, base-bias floor at 1.14 V, 32 frozen
points), 247, 259 and 310 s of wall time at typ, slow and fast.

| figure | typ | slow | fast |
|---|---|---|---|
| band, vc, K_v from the table | 7, 0.877 V, 497 MHz/V | 3, 0.816 V, 563 MHz/V | 12, 0.973 V, 396 MHz/V |
| VCO alone, white part, L at 1 MHz | -108.6 dBc/Hz | -105.0 dBc/Hz | -111.4 dBc/Hz |
| VCO | 47 fs | 68 fs | 37 fs |
| reference buffer | 28 fs | 38 fs | 21 fs |
| feedback converter | 44 fs | 55 fs | 38 fs |
| pumps, R and gate resistors | 171 fs | 132 fs | 191 fs |
| bias and DACs | 463 fs | 655 fs | 619 fs |
| lane buffer | 11 fs | 9 fs | 13 fs |
| total, 10 kHz to 100 MHz | 0.499 ps rms | 0.675 ps rms | 0.651 ps rms |
| pushing from vbase, tail, vwell | -103 MHz/V, -20.9 MHz/mA, -350 MHz/V | -295 MHz/V, -13.8 MHz/mA, -398 MHz/V | -52 MHz/V, -36.3 MHz/mA, -348 MHz/V |
| CPU, every ngspice process of the estimate | 3.3 min | 3.6 min | 4.1 min |

The pushing comes from runs at vb 12 and it 12, each against the ISF run at vb 8 and it 8, and from 20 mV
on vwell. The total is within the 1.5 ps limit at every corner, but the bias share is 8 to 11 times its
60 fs line and sets the in-band floor near -88 dBc/Hz from 100 kHz to 1 MHz at typ. At typ the frequency
noise from each bias output reads:

| offset | vbase | tail current | vwell |
|---|---|---|---|
| 10 kHz | 3.3 uV/rtHz, 338 Hz/rtHz | 18.7 nA/rtHz, 390 Hz/rtHz | 3.8 uV/rtHz, 1340 Hz/rtHz |
| 200 kHz | 1.4 uV/rtHz, 143 Hz/rtHz | 6.0 nA/rtHz, 125 Hz/rtHz | 0.81 uV/rtHz, 284 Hz/rtHz |
| 1 MHz | 0.57 uV/rtHz, 59 Hz/rtHz | 0.99 nA/rtHz, 21 Hz/rtHz | 57 nV/rtHz, 20 Hz/rtHz |

vwell leads below 1 MHz. It carries the bandgap core's noise on g, tripled by its buffer below the
145 kHz filter, and the varactor ladder turns it into frequency at about 350 MHz/V, a large share of
K_v. The varactor wells on vdd had no such term in simulation, where vdd is noiseless. vbase and the tail
carry the same core noise (`doc/notes/noise-bias-pushing.md`). The pumps (132 to 191 fs against 130 fs)
are set by the same core through iref, as before.

The spectra are plotted in `doc/plots/phase_noise_typ.png` (and `_slow`, `_fast`).
`python3 benches/noise_plots.py --corner C` redraws a plot from the run's `jitter.json`.

### Model bench with the divider and PFD shares

Run `signoff sim signoff/goulitclock.toml model --corner typ` (2 workers) from 18:09 to 18:18 UTC on
commit 550254f, beside one ngspice process of the hand check below. The bench took 8.5 minutes of wall
time and 12.8 CPU minutes, against 8.2 and 11.4 in a run of the same bench before the divider and PFD
decks were added, and the jitter estimate's own ngspice processes 5.4 CPU minutes against 3.3. The loop is the bench's own fit at typ
(band 8, vc 0.927 V). The figures are estimates from `.noise` on the schematic.

| source | typ |
|---|---|
| bias and DACs | 310 fs |
| TSPC divider and fb buffers | 143 fs |
| feedback converter | 65 fs |
| pumps, R and gate resistors | 52 fs |
| PFD up and dn paths and the ref side's kit buffer | 51 fs |
| reference buffer | 41 fs |
| VCO | 36 fs |
| lane buffer | 10 fs |
| div2 | 10 fs |
| divq (Q, the worse output; I reads the same to 0.01 fs) | 9 fs |
| total, 10 kHz to 100 MHz | 0.359 ps rms (0.325 ps without the four new sources) |

The feedback converter, div2, the TSPC divider and the PFD come to 166 fs together, against the 120 fs
line of the feedback dividers and PFD, and divq with the lane buffers to 14 fs against its 120 fs line.

The TSPC path holds 12 groups from fbck to fbp. Their delays run from 33 to 49 ps and their frozen
currents from 59 to 489 uA, 2.5 to 16 fF against the run's slopes. Most of its share is the flicker
noise of the pMOS that pull its outputs up, which falls as 1/f up to about 10 MHz: at 1 MHz the groups
whose output rises carry 41 to 93 pA/rtHz, against 7 to 22 pA/rtHz for those whose output falls.
The PFD's groups switch 0.7 to 1.4 mA into 24 to 57 fF. divq's latches switch 1.69 mA in 14 ps and its
clock buffer 3.33 mA in 7.5 ps, so at every edge they add little. div2's slave switches 0.80 mA in 12 ps.

The new decks were also run by hand at slow and fast outside the model bench (the edge and latch parts
of `model/noise.py` through `Bench.outside_signoff`, divq driven at the typ collector swing of 0.243 V a
side), to check that their paths are found and their frozen points hold at those corners. Every path was
found, and the capacitances read 2.4 to 75.6 fF. The timing at the fb edge, before the loop's shaping,
read 473 fs for the TSPC path at slow and 167 fs at fast (277 fs at typ). These are not model bench
figures, and the model bench was not run at slow or fast.

## Phase-noise table and predictor

`make fit` (`python3 model/fit.py`) runs the VCO phase-noise estimate over a sweep, writes
`model/pn_table.csv` and fits PN = C0 + C1 amp + C2 it + C3 band + C4 vb by least squares. It writes the
coefficients, rounded to 1/128 dB and saturated to 16 bits, and the reset target to
`rtl/pn_coef_pkg.sv`, and prints the rms error of the fit in dB and the lowest-noise base-bias code of
every column of the sweep. The package is fitted from the table as written, so `--refit` reproduces it
bit for bit from the committed table (a unit test checks this). Both files are generated and are
committed with the script. `--points` fits a sweep's `points.csv` again without simulating, with the
amplitude codes and the bias part taken again.

The sweep copies the leaf blocks at its start, so every point runs the same circuits. A sweep started
again on the same folder reads the logs of the decks it already ran instead of running them twice. Each
point is run at vc 0.9 V with a lighter ISF run than the jitter estimate (12 kicks, at 200 steps a cycle
like the estimate's) and 32 frozen points.

| corner | bands | vb codes | it codes |
|---|---|---|---|
| typ | 7 | 0, 5, 9, 12, 15 | 8, 12 |
| typ | 0, 15 | 0, 5, 9, 12, 15 | 8 |
| slow | 3 | 0, 5, 9, 12, 15 | 8, 12 |
| fast | 12 | 0, 5, 9, 12, 15 | 8, 12 |

Band 7, 3 and 12 hold 16 GHz at typ, slow and fast, and bands 0 and 15 give the band coefficient. The
base-bias codes are closer at the top, where the collector-base junction nears forward bias. it 8 was
the logic's reset code when the sweep was run, and it 12 gives the tail coefficient and the tail pushing.
The logic now resets the tail to code 5, which the predictor reaches only through its tail term.

The amplitude code is the code that the 5-step search of the threshold returns: the highest code whose
threshold lies below the detector's output. The output against the differential peak of tp - tn is
interpolated from the pkdet_typ bench at each corner, and the thresholds are the line through that run's
comparator decisions that are bracketed (a code with cmp = 1 next to one with cmp = 0). The bench's code
sequence follows the binary search at typ, so typ has four bracketed decisions and slow and fast two.

| corner | detector output at 0.29, 0.59, 0.98, 1.37 V | bracketed decisions | thresholds |
|---|---|---|---|
| typ | 24.8, 92.5, 200.0, 315.1 mV | 3, 9, 19, 29 | -14.3 mV + 11.1 mV a code |
| slow, 125 C | 18.2, 79.2, 182.2, 293.8 mV | 3, 9 | -17.5 mV + 10.2 mV a code |
| fast, -40 C | 29.0, 100.1, 209.9, 326.5 mV | 3, 8 | -20.7 mV + 14.2 mV a code |

At slow the run's 1 V amplitude gave cmp = 1 at code 21, two codes above the line, so the table's codes
at slow may read two codes low at the largest swings.

| table columns | meaning |
|---|---|
| corner, band, vb, it | the point of the sweep |
| amp | amplitude code |
| pn_dbc_hz | free-running VCO, L at 1 MHz, dBc/Hz: the white part plus the bias pins' path |

The bias pins' path is computed for every row. The noise densities of vbase, vwell and the tail current
come from the bias deck at the row's codes. The pushing from vwell is measured at each row. The pushing
from vbase is the local slope of frequency against vbase in the row's column of base-bias codes, and the
pushing from the tail current is the slope between the two tail codes at the same band and code (for
bands 0 and 15 at typ, that of band 7). The per-row details are written to `points.csv` in the run
folder.

### Results

Run `make fit` (`python3 model/fit.py --workers 3`), 07:22 to 07:59 UTC, on the leaf blocks of the tree
committed with 07a972b (the schematic VCO core, 60 steps a cycle in the ISF runs), then
`python3 model/fit.py --points build/noise/fit/points.csv` with the detector curves of the three corners.
The first start stopped at 07:44 on the missing detector curves, and the second read the finished decks'
logs. The 40 points took 112 to 209 s of ngspice analysis time each (1.6 core-hours in all) on three
processes of the shared machine.

| corner, band, it | f (GHz) | amplitude | VCO white part | lowest white part at | pn_dbc_hz |
|---|---|---|---|---|---|
| typ, 0, 8 | 17.14 to 16.90 | 1.19 to 1.25 V | -105.2 to -109.8 | vb 5 | -97.4 to -66.0 |
| typ, 7, 8 | 16.00 to 15.93 | 0.95 to 1.04 V | -108.0 to -108.9 | vb 12 | -96.5 to -70.9 |
| typ, 7, 12 | 16.02 to 15.75 | 1.19 to 1.25 V | -105.4 to -110.4 | vb 5 | -88.4 to -66.2 |
| typ, 15, 8 | 14.90 to 14.89 | 0.77 to 0.87 V | -107.2 to -108.0 | vb 15 | -93.2 to -82.8 |
| slow, 3, 8 | 16.05 to 15.90 | 0.80 to 0.86 V | -104.9 to -105.8 | vb 12 | -97.1 to -75.8 |
| slow, 3, 12 | 16.07 to 15.81 | 0.98 to 1.04 V | -105.5 to -107.2 | vb 5 | -88.3 to -73.3 |
| fast, 12, 8 | 15.95 to 15.92 | 1.09 to 1.19 V | -109.8 to -111.2 | vb 12 | -93.9 to -71.2 |
| fast, 12, 12 | 15.97 to 15.67 | 1.36 to 1.43 V | -103.5 to -112.6 | vb 5 | -89.4 to -62.5 |

Phase noise in dBc/Hz at 1 MHz, amplitudes differential peak, over vb 0 to 15. The VCO's own white part
now has its lowest point inside the base-bias range in every band of the locking range at every corner
(vb 5 to 12): the swing grows with the code until the collector-base junction conducts, and then the
noise rises again. Band 15 at typ lies below the locking range and is still improving at vb 15.

The total does not follow it. The bias part rises steeply with the code, because vbase carries 0.17 to
0.83 uV/rtHz at 1 MHz and near the LiT limit the frequency moves by up to -1.2 GHz/V of vbase
(`doc/notes/noise-bias-pushing.md`). pn_dbc_hz is lowest at vb 5 in three columns (typ band 7 and 15 at
it 8, fast at it 8) and at vb 0 in the others.

| coefficient | fitted | in the package (1/128 dB) |
|---|---|---|
| C0 | -125.40 dB | -16051 |
| C1 (amp) | +1.136 dB a code | 145 |
| C2 (it) | +1.070 dB a code | 137 |
| C3 (band) | -0.047 dB a code | -6 |
| C4 (vb) | +1.438 dB a code | 184 |

The rms error of the fit is 3.85 dB over the 40 rows, 3.85 dB with the rounded coefficients. A linear
predictor in the codes cannot follow the bias part's rise, which is near zero over the lower codes and
steep over the upper ones. Its lowest prediction is at vb 0 in every column, so the calibration keeps
the first code, vb 0, whenever the target can be met.

The reset target is the worst corner's lowest prediction at it 8 (fast, -97.01 dBc/Hz; slow -99.98,
typ -101.68) plus a margin of twice the fixed-point rms error, at least 1 dB: 7.71 dB, so PN_TARGET
resets to -89.30 dBc/Hz (-11430). The logic cases `default_start_meets_reset_target` and
`target_beyond_reach_raises_cal_fail` run a cold start against each corner's table (`make logic`,
19 cases, 0 failures).
