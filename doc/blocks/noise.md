# noise

ngspice has no periodic noise analysis, and its devices are silent in transient. Every phase-noise and
random-jitter figure here is therefore an estimate built from two kinds of run: small charge kicks in
one transient of the loaded transistor VCO, which give its impulse sensitivity function (ISF), and
`.noise` at the bias points that the circuit passes through in its cycle. The code is in
`model/noise.py` (jitter estimate) and `model/fit.py` (phase-noise table and predictor fit).

## VCO phase noise

The VCO is the lock bench's loaded VCO (`Bench.loaded_vco`: vco with its bias block, the quadrature
divider and the peak detector as loads), with vc forced.

- A 40-cycle run at 40 steps a cycle gives the period.
- One transient at 60 steps a cycle holds 20 warm-up cycles and then 20 triangular kicks of 10 fC (4 ps
  at the base), one every 8 cycles, into tp and cp in turn, their phases spread evenly over the cycle.
  The table's sweep below uses 12 kicks, one every 9 cycles. All
  rising crossings of tp - tn go into one least-squares fit: a polynomial in the cycle index for the
  slow drift of the settling bias, and one step for every kick. The five crossings after each kick
  are left out (`doc/notes/noise-isf-drift.md`). The step divided by the charge is the ISF in rad/C,
  and a Fourier series of up to three harmonics is fitted to it for each node. tn and cn take the
  ISF of tp and cp half a cycle later.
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
into frequency noise by the measured pushing (Hz/V and Hz/A). The pushing from vwell is read from a
period run with 20 mV added in series with the VCO's vwell pin.

## Jitter estimate

`estimate_jitter(header, netlist, folder, parameters, workers)` runs every deck at one corner and
returns a `JitterEstimate` with the total (`total_ps`), the jitter of each source (`shares_ps`) and the
closed-loop spectra. The band and vc are where the tuning table of `parameters` reaches
`ratio * f_ref`. The loop shaping comes from the linear loop of `model/closed_form.py`, built from the
same `LoopParameters`, and every source is integrated from 10 kHz to 100 MHz at the VCO.

| source | noise | how it reaches the output |
|---|---|---|
| VCO | ISF and frozen-point `.noise`, as above | 1 / (1 + L) |
| reference buffer | `.noise` at the self-biased trip point, divided by the slope of the first stage's output in a transient driven by a 0.4 Vpp sine from 50 ohm | one edge a reference cycle, noise above 250 MHz aliased in; N H |
| feedback converter | the same for cml2cmos, driven like the divide-by-2's output (0.35 V a leg at f_vco / 4 behind 440 ohm) | one edge of eight is used; N H |
| pumps | `.noise` of both pumps with up and dn on and vc, vi held, gated by the duty `pulse * f_ref` | each pump's own path through the filter |
| loop R and varactor gates | 4kT R of `r`, 4kT R of `rport` behind `cport` | R between the two pump paths; gate voltage through K_v |
| bias and DACs | `.noise` of vbase, of vwell and of the tail current through a copy of the VCO's tail mirror | frequency pushing from runs at vb and it codes 4 higher and with vwell 20 mV higher, 1 / (1 + L) |
| lane buffer | `.noise` of the differential output at the balanced point, read at 8 GHz against the output amplitude of a transient | added at the output, no loop shaping |

Not covered: the div2 and divq latches, the TSPC divider and the PFD's flip-flops. No frozen point was
simulated for them, so the total leaves out their share (the plan budgets 120 fs for the feedback
dividers and PFD together, and 120 fs for DIVQ with LANEBUF).

## Results

All figures are estimates from the ISF and `.noise`, on the schematic. The loop is the planned one
(`LoopParameters.planned`: I_p 200 uA, I_i 20 uA, R 6 kohm, C1 80 pF, C2 0.5 pF, port 3 pF behind
480 ohm, pulse 150 ps), with a tuning table measured on the loaded VCO at 0.4, 0.9 and 1.4 V in three
bands around 16 GHz. The model bench gives its own fitted parameters at each corner instead.

Run `python3 benches/noise_plots.py --run --corner C --bands B` from 19:45 to 19:55 UTC, on the working
tree with the VCO of five staggered varactor slices (vco_core as of 19:41 UTC). A run from 19:02 to
19:21 UTC on the same VCO circuit and an earlier pump gave the same figures.

| figure | typ | slow | fast |
|---|---|---|---|
| band, vc, K_v from the table | 7, 1.028 V, 567 MHz/V | 3, 0.852 V, 631 MHz/V | 11, 0.908 V, 455 MHz/V |
| VCO alone, white part, L at 1 MHz | -107.2 dBc/Hz | -103.6 dBc/Hz | -109.5 dBc/Hz |
| VCO | 52 fs | 76 fs | 44 fs |
| reference buffer | 30 fs | 40 fs | 22 fs |
| feedback converter | 47 fs | 57 fs | 40 fs |
| pumps, R and gate resistors | 170 fs | 147 fs | 186 fs |
| bias and DACs | 182 fs | 191 fs | 147 fs |
| lane buffer | 11 fs | 9 fs | 13 fs |
| total, 10 kHz to 100 MHz | 0.261 ps rms | 0.263 ps rms | 0.246 ps rms |
| CPU, every ngspice process of the estimate | 3.1 min | 3.1 min | 3.8 min |

An earlier run at typ on the VCO of commit fd81dc4, before the varactor change, with 24 kicks at 100
steps a cycle and 16 frozen points, gave 0.245 ps (VCO 58 fs, pumps 170 fs, bias 156 fs) and -106.2
dBc/Hz for the VCO alone.

The plan's budget is about 0.3 ps of the 1.5 ps limit. The total is within it at every corner, but two
sources are far above their lines, and both are set by the bias block's bandgap core:

- Pumps (147 to 186 fs against 130 fs). With both pumps on, the current noise into vc is 520 pA/rtHz at
  10 kHz and 110 pA/rtHz at 1 MHz (typ). At 10 kHz the largest `.noise` contributions are the flicker
  of the core amplifier's nMOS loads (xn0a, xn0b in the bias block), which reaches the pumps through
  iref, and then the pump's own reference device. Gated at 7.5 % duty it sets the in-band floor near
  -91 dBc/Hz at 10 kHz.
- Bias (147 to 191 fs against 60 fs). The tail current carries about 3 nA/rtHz at 1 MHz, led by the
  same core amplifier, and the frequency moves by 6 to 13 MHz a mA of tail current
  (`doc/notes/noise-bias-pushing.md`).

The spectra are plotted in `doc/plots/phase_noise_typ.png` (and `_slow`, `_fast`).
`python3 benches/noise_plots.py --corner C` redraws a plot from the run's `jitter.json`.

## Phase-noise table and predictor

`make fit` (`python3 model/fit.py`) runs the VCO phase-noise estimate over a sweep, writes
`model/pn_table.csv` and fits PN = C0 + C1 amp + C2 it + C3 band + C4 vb by least squares. It writes the
coefficients, rounded to 1/128 dB and saturated to 16 bits, to `rtl/pn_coef_pkg.sv` and prints the rms
error of the fit in dB. Both files are generated and are committed with the script. `--refit` fits the
committed table again without simulating.

The sweep copies the leaf blocks at its start, so every point runs the same circuits. Each point is run
at vc 0.9 V with a lighter ISF run than the jitter estimate (12 kicks at 60 steps a cycle, 8 frozen
points), to keep the sweep near three quarters of an hour on three processes. At typ, band 7, vb 8, it 8
both settings gave -106.17 dBc/Hz for the white part.

| corner | bands | vb codes | it codes |
|---|---|---|---|
| typ | 0, 7, 15 | 0, 5, 10, 15 | 6, 10 |
| slow | 3 | 0, 5, 10, 15 | 6, 10 |
| fast | 12 | 0, 5, 10, 15 | 6, 10 |

The amplitude code is the code that the 5-step search of the threshold returns: the highest code whose
threshold lies below the detector's output. The output against the differential peak of tp - tn is
interpolated from the pkdet_typ bench (24.8, 92.5, 200.0 and 315.1 mV at 0.293, 0.586, 0.976 and
1.367 V). The ladder's nominal step is 10.5 mV with code 0 one step low, but that bench's comparator
decisions (codes 3, 9, 19 and 29) sit on a slightly steeper line, so the thresholds are the line
fitted to those decisions (-14.3 mV + 11.1 mV a code). The detector was characterised at typ only, and
the same curve is used at slow and fast.

| table columns | meaning |
|---|---|
| corner, band, vb, it | the point of the sweep |
| amp | amplitude code |
| pn_dbc_hz | free-running VCO, L at 1 MHz, dBc/Hz: the white part plus the bias pins' path |

The bias pins' path is computed for every row from the bias deck at its codes. Within each corner and
band, the frequency is fitted as a + b vbase + c I_tail over the eight rows, and b and c are the pushing.
The per-row details (white part, bias part, frequency, amplitude, pushing) are written to `points.csv`
in the run folder.

Run `make fit` (`python3 model/fit.py --workers 2`), 17:50 to 18:53 UTC, on the leaf blocks as they
stood at 17:50 (the VCO of commit fd81dc4, before its varactor change). It took 62.8 minutes on two
processes of the shared machine (load average near 14 on 8 cores). The bias pass was added after the
sweep and was run on the same copied blocks and the same points.

The VCO has changed since. The eight points of typ, band 7 were run again (19:26 to 19:35 UTC) on the
VCO with five staggered varactor slices: the frequency at 0.9 V fell by about 110 MHz, the amplitude
codes rose by one or two, the white part improved by about 1 dB, and pn_dbc_hz moved by 0.2 dB or
less, because the bias part hardly changed. The table and the package must still be made again with
`make fit` on the current VCO.

| corner, band | f (GHz) | amp | white part | bias part | pn_dbc_hz | pushing |
|---|---|---|---|---|---|---|
| typ, 0 | 17.23 to 17.26 | 13 to 22 | -105.3 to -108.8 | -92.6 to -89.8 | -92.4 to -89.7 | -44 MHz/V, 9.6 MHz/mA |
| typ, 7 | 16.01 to 16.04 | 10 to 17 | -104.5 to -107.5 | -91.1 to -88.2 | -90.9 to -88.1 | -46 MHz/V, 12.4 MHz/mA |
| typ, 15 | 14.87 to 14.90 | 7 to 13 | -103.8 to -107.0 | -91.2 to -88.2 | -90.9 to -88.2 | -49 MHz/V, 12.2 MHz/mA |
| slow, 3 | 15.98 to 16.03 | 7 to 12 | -101.1 to -104.4 | -91.4 to -89.2 | -91.0 to -89.0 | -85 MHz/V, 17.5 MHz/mA |
| fast, 12 | 16.01 to 16.03 | 13 to 22 | -107.6 to -110.6 | -93.3 to -90.3 | -93.1 to -90.3 | -34 MHz/V, 7.1 MHz/mA |

Phase noise in dBc/Hz at 1 MHz. The white part falls as vb and it rise (more amplitude), and the bias
part rises with them, because the tail current and its noise grow together.

| coefficient | fitted | in the package (1/128 dB) |
|---|---|---|
| C0 | -93.07 dB | -11913 |
| C1 (amp) | -0.205 dB a code | -26 |
| C2 (it) | +0.605 dB a code | 77 |
| C3 (band) | -0.008 dB a code | -1 |
| C4 (vb) | +0.104 dB a code | 13 |

The rms error of the fit is 0.53 dB over the 40 rows, and 0.53 dB with the rounded coefficients. A fit
to the white part alone gave 0.45 dB.

Note that C2 and C4 are positive. The bias part dominates every row by 12 to 17 dB, so the lowest
base-bias code is also the quietest, and the calibration's search for the lowest-power code that meets
the target will stop at vb 0 whenever any code meets it (`doc/notes/noise-bias-pushing.md`).
