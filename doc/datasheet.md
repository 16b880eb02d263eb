# goulitclock datasheet

goulitclock multiplies a 500 MHz reference by 32 to 16 GHz and delivers quadrature 8 GHz CML clocks to four
lane samplers. It is a charge-pump PLL with separate proportional and integral pumps, a LiT LC VCO on
npn13G2 and a 16-band capacitor bank, run by a logic block that searches the band, calibrates the VCO's base
bias against a phase-noise predictor and watches lock. The analog part is held as schematics, except the
VCO core, which is drawn from the kit's cells. Every bench of the loop simulates the drawn core's merged
capacitance-only extraction (`make extract`) with the other blocks' schematics. The core's schematic is the
reference for LVS and for the tank bench's comparison.

Every figure names its run and says whether it comes from the schematic, the model or the extracted layout.
Schematic and extracted-layout figures are ngspice 45 runs with the kit's models. A figure that involves the
VCO comes from the extracted core unless it says otherwise, and older figures name the schematic core. Model
figures come from the Python loop model fitted to block runs at the same corner. Random jitter and phase
noise are estimates from the impulse sensitivity function (ISF) and `.noise`, because ngspice has no
periodic noise analysis.

## Operation

The reference passes through an AC-coupled buffer (refbuf) to the PFD, and a TSPC divide-by-8 of it makes the
62.5 MHz logic clock. The VCO's collectors clock the quadrature divider (divq) through a CML clock buffer
shared by its master and slave, and its I and Q outputs drive a lane buffer each. I also feeds the feedback
chain, which is a CML divide-by-2 (div2), a CML-to-CMOS converter, a TSPC divide-by-8 and a kit buffer and
gives fb at 500 MHz. An equal div2 on Q balances the I and Q loads.

ref and fb reach the PFD through two equal kit buffers, and the counter and the logic divider have buffers
of their own. The PFD is built of two dynamic flops with one reset, with equal loads on its four outputs,
and its up and dn pulses at zero error are 130 and 133 ps wide at slow (`pump` in the CI run of a4067d8,
schematic). The proportional pump (250 uA at the reset code 3) feeds vc and the integral pump (25 uA) feeds vi. In both, the up
and down currents are steered at the output by thin-oxide pairs, and each pair's gates are the resistor
loads of a current-mode drive stage, so they follow the PFD at every instant and hold no state on charge.
Between pulses both currents flow into a dump node, which a replica amplifier holds at vc by trimming the up
source. R (3.6 kohm) joins vc to vi, C1 (120 pF) holds vi, and vc is held by C2 (0.5 pF) together with the
VCO's control port. On the schematic core the port read 2.99 pF at typ with its pole at 105.8 MHz (`vcogain`
in the CI run of c92d1e0), and on the extracted core its pole reads 110.0 MHz at typ (`vcogain` in the CI
run of 5d898d7).

The varactor is five thin-oxide pMOS slices on each side. Their wells are AC-coupled to the collectors and
biased at five levels, slices 1 and 2 from vwell, a 1.65 V reference of the bias block, and slices 3 to 5
from a ladder on vwell, so none hangs on vdd. Their gates share one node fed from vctrl, so their capacitance steps
are staggered over the 0.4 to 1.4 V window. The tail is a x48 mirror of itail whose gate sits behind an RC
filter with a pole of 20 to 29 kHz, which a switch shorts while quiet is low (doc/notes/vco-tail-filter-bypass.md).
The benches run the VCO at the codes of one operating table (tail code 8 and the base-bias code of lowest phase noise at 10 MHz), where the pair's collector-base junction
peaks 0.33 to 0.42 V forward (hand sweeps on the extracted core, `doc/notes/vco-lit-operating-point.md`). The calibration at its reset target keeps base-bias code 0 instead (Calibration).
The base bias is referred to vdd, so that junction's bias does not follow the supply. The frequency rises with vc. Raising the band code
switches in more of the bank (17 fF units), so the frequency falls as the band rises. The tank coil and the
collector choke (4 nH differential) are pi models outside the drawn core. The routes from the core to the
coil, to divq and the choke, and to the peak detector's taps are not drawn yet. Their estimated capacitance
is subcircuit `vco_routes` in `spice/vco.sp`, which the `vco` level instantiates, so every deck that holds
the VCO carries it.

## Pins

### `pll`, the analog part

| pin | direction | function |
|---|---|---|
| vdd, vddl, vss | supply | 1.8 V analog, 1.2 V logic, ground |
| refin | input | reference, 0.4 to 1.2 Vpp from 50 ohm, 487.5 to 512.5 MHz |
| en | input | bias enable |
| band[3:0] | input | capacitor-bank code |
| vb[3:0] | input | base bias, vbase = vdd - 0.54 + 0.02 vb V |
| quiet | input | high puts the base-bias, well and tail-gate filters of the bias block and the VCO's tail filter in circuit, low closes their bypass |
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

Every control input takes 1.2 V CMOS levels and is level-shifted inside the block that needs it.

### `ctrl_top`, the logic's host port

The logic (`ctrl_top` in `rtl/`) runs on clk_logic and drives the control inputs of `pll` (en to flagclr
above) from ports of the same name, and it reads q, done, refok, cmp and outwin back. The host sees the pins below. The register
port is synchronous to clk_logic.

| pin | direction | function |
|---|---|---|
| clk_logic | input | 62.5 MHz logic clock from the reference divider |
| rst_n | input | reset, active low, asserted asynchronously and released through two flops |
| addr[5:0] | input | register address |
| wdata[15:0], we | input | write data and write enable, taken on the rising clock edge |
| rdata[15:0] | output | read data, registered, one cycle after addr |
| lock | output | lock flag |
| cal_fail | output | no base-bias code met the phase-noise target |

## Start-up sequence

After reset the logic runs the PLL from the preset to lock without any register access. Every step but the
reset is timed in cycles of clk_logic, 16 ns at a 500 MHz reference, and the cycle counts below are set by
the RTL. The last column is the cold start of `python3 tb/cold_start.py`, the logic RTL under Icarus and
cocotb against the model at its planned loop parameters (logic notes, Results, in `doc/blocks/logic.md`), run
on c81f98a, when the tail code still reset to 8.

| step | what the logic does | logic cycles | time at 62.5 MHz | cold start, planned loop (model) |
|---|---|---|---|---|
| reset | While rst_n is low, en is low, preset is high and cpen is low, and all three hold without a clock. The release passes two flops. | 2 after release | 32 ns | |
| bias enable and preset wait | en rises on the next edge. vc and vi are preset to vpre with the pumps off, the codes start at band 8, vb 8, it 8 and icp 3, and the logic waits for C1 to reach vpre. | 188 | 3.0 us | 3.04 us |
| band search | Four binary steps of one count each, then a count of the bracketing band that is still uncounted, if any. Each band change is followed by 16 cycles of settling. | 4 or 5 counts of about 87 | 5.6 to 7.0 us | 5.70 us (four counts) |
| calibration | vb steps up from 0. At each code the bias and detector settle for 32 cycles, a 5-step search finds the amplitude code, and the predictor is evaluated. | 44 a code, 44 to 704 | 0.7 to 11.3 us | 0.74 us (vb 0 met the target) |
| re-check | One more count at the chosen band, which steps one band when the count is off 512 by more than the re-check tolerance. | about 87 | 1.4 us | 1.44 us |
| lock | The preset is released and the pumps enabled. Count windows run back to back until two in a row read 511 to 513 with outwin clear. | about 71 a window | 2.3 us or more | 2.28 us (two windows) |

The planned-loop cold start took 13.26 us from reset release to the lock flag. A count takes about 71
cycles: cntclr, a gap, start, 516 reference cycles through the counter's synchroniser, window and done, and
the done synchroniser. A good window gives the synchronised done 66 cycles after start.

The model bench runs the same start at each corner, with the logic RTL against the model fitted from that
corner's block runs. In the CI run of 3485c6e, fitted to runs on the extracted core, it read a cold start of
15.79 us at typ, slow and fast, against the 30 us limit. The split of those runs into steps is not recorded.
A fifth count in the search adds about 1.4 us and a calibration through all 16 codes about 11 us. In the
logic bench's case calibration_cannot_meet_target the calibration runs through all 16 codes, and the start
from CTRL.START to lock took 24.3 us (planned loop, model).

### Band search

Band codes rise as the frequency falls. The search tries bit 3 first and keeps each bit whose count is
above 512. After four steps it holds band b, the last band counted above 512, and b + 1, one of which was
counted at the last step. The other is counted once more unless b is 15. The band whose count is nearer 512
is kept, and b on a tie. A count resolves 31.25 MHz of VCO frequency.

### Lock and loss of lock

Lock detection clears outwin with flagclr at the start of each window. Lock is taken once the number of
windows set in LOCK_CFG (2 at reset) read, in a row, within the lock tolerance of 512 (1 at reset) with
outwin clear.
Once locked, a count off 512 by the loss threshold or more (2 at reset), or outwin found set at a check
every flag period (8 cycles at reset), is a loss of lock. A loss increments the loss count in STATUS and
restarts the sequence from the preset. If lock is not taken within 16 windows (about 18 us), the sequence
restarts as well.

### Counter faults and reference loss

A window whose done comes more than one cycle early or late, or not within 132 cycles, is not used. The
logic sets the early, late or no-done flag in WINDOW, clears the counter and counts again. After three
failed windows of one count it raises the count fault. In SEARCH, RECHECK, ACQUIRE and LOCKED the sequencer
then goes to FAULT, where the filter is preset, the pumps are off and lock is low, and it stays there until
CTRL.START, manual mode or a reference loss. A fault is not counted as a loss of lock.

clk_logic is derived from the reference, so it stops before refok falls. refok low sets the reference-lost
flag without a clock, and the flag forces preset high, cpen low and lock low. When the reference returns,
the sequencer restarts from the preset (except in manual mode), which repeats the 3 us wait.

### Manual mode

With CTRL.MANUAL set the sequencer stops in MANUAL, preset and cpen follow CTRL.PRESET and CTRL.CPEN, and
the codes come from their overrides. Lock detection runs there while LOCK_EN is set, and a loss only clears
lock. Clearing MANUAL restarts the sequence. Outside manual mode the band search and the re-check are
skipped while BAND is overridden, and the calibration is skipped while VBIAS is overridden. An override of
THR holds the threshold during the amplitude search, so CAL_EN should then be cleared.

## Registers

The host reads and writes 16-bit registers through addr, wdata and we. A read returns on rdata one cycle
after addr. Every code register reads back the code in use. A write sets the override value in the low bits
and its enable in bit 15, and an enabled override drives the pin whatever the sequencer does. Unlisted
addresses read 0 and ignore writes. The map below follows `rtl/regs.sv`.

| address | name | access | fields | reset |
|---|---|---|---|---|
| 0x00 | CTRL | rw | bit 0 START (a write of 1 restarts from the preset, reads 0), 1 MANUAL, 2 BAND_EN, 3 CAL_EN, 4 LOCK_EN, 5 PRESET and 6 CPEN (the last two in manual mode) | 0x003c |
| 0x01 | STATUS | r, any write clears the loss count | bits 3:0 state, 4 lock, 5 cal_fail, 6 refok, 7 reference lost, 15:8 loss-of-lock count (saturates at 255) | state 0, lock 0, cal_fail 0, count 0 |
| 0x02 | BAND | rw | bits 3:0 band in use, bit 15 override enable | 8 |
| 0x03 | VBIAS | rw | bits 3:0 base-bias code in use, bit 15 override enable | 8 |
| 0x04 | ITAIL | rw | bits 3:0 tail code in use, bit 15 override enable | 8 |
| 0x05 | ICP | rw | bits 1:0 pump code in use, bit 15 override enable | 3 |
| 0x06 | THR | rw | bits 4:0 threshold code in use, bit 15 override enable | 0 |
| 0x07 | PN_TARGET | rw | bits 15:0 phase-noise target, signed, 1/128 dB (dBc/Hz at 1 MHz) | -11430 (-89.30 dBc/Hz) |
| 0x08 | COEF0 | rw | bits 15:0 predictor constant C0, signed, 1/128 dB | -16051 |
| 0x09 | COEF1 | rw | bits 15:0 amplitude coefficient C1, signed, 1/128 dB a code | 145 |
| 0x0a | COEF2 | rw | bits 15:0 tail coefficient C2, signed, 1/128 dB a code | 137 |
| 0x0b | COEF3 | rw | bits 15:0 band coefficient C3, signed, 1/128 dB a code | -6 |
| 0x0c | COEF4 | rw | bits 15:0 base-bias coefficient C4, signed, 1/128 dB a code | 184 |
| 0x0d | AMP | r | bits 4:0 last amplitude code | 0 |
| 0x0e | PN_PRED | r | bits 15:0 last prediction, signed, 1/128 dB | 0 |
| 0x0f | COUNT | r | bits 9:0 last count of the counter | 0 |
| 0x10 | LOCK_CFG | rw | bits 2:0 lock tolerance, 5:3 loss threshold, 9:6 re-check tolerance (all in counts), 13:10 flag period (cycles, values under 4 act as 4), 15:14 lock windows | 0xa0d1 |
| 0x11 | WINDOW | r, any write clears bits 15:8 | bits 7:0 logic cycles from start to the synchronised done in the last window (255 when done never came), 8 early, 9 late, 10 no done, 11 count fault, 15:12 retried windows (saturates at 15) | 0 |
| 0x12 | AMP_MAX | rw | bits 4:0 largest amplitude code that the calibration may keep | 31 |

The reset values of PN_TARGET and COEF0 to COEF4 are PN_TARGET_FIT and PN_COEF0 to PN_COEF4 of
`rtl/pn_coef_pkg.sv`, which `make fit` writes (see Calibration). The reset value of LOCK_CFG sets a lock
tolerance of 1, a loss threshold of 2, a re-check tolerance of 3 counts, a flag period of 8 cycles and 2 lock
windows. A write of CTRL sets all of its bits at once, so a restart that keeps the reset mode is a write of
0x003d. Clearing BAND_EN skips the band search and the re-check, clearing CAL_EN skips the calibration, and
clearing LOCK_EN releases the loop without lock detection (state RUN).

STATUS bits 3:0 read the sequencer's state:

| state | code | preset | cpen |
|---|---|---|---|
| PRESET | 0 | 1 | 0 |
| SEARCH | 1 | 1 | 0 |
| CALIBRATE | 2 | 1 | 0 |
| RECHECK | 3 | 1 | 0 |
| ACQUIRE | 4 | 0 | 1 |
| LOCKED | 5 | 0 | 1 |
| RUN (lock detection off) | 6 | 0 | 1 |
| MANUAL | 7 | CTRL.PRESET | CTRL.CPEN |
| FAULT | 8 | 1 | 0 |

## Calibration

The calibration looks for the lowest-power base-bias code whose predicted phase noise meets PN_TARGET. It
steps vb up from 0, the lowest-power code, while the preset holds vc at vpre. At each code the logic waits
13 cycles for the bias and 19 for the peak detector's filter, then finds the amplitude code (amp, 5 bits) by
a binary search of thr, one pkclk pulse and one cmp reading a step. It then evaluates the predictor

PN = C0 + C1 amp + C2 it + C3 band + C4 vb

in integers of 1/128 dB, with it and band the codes in use. The products and their sum are formed exactly
(24 bits) and saturated to 16 bits. The first code whose PN is at or below PN_TARGET is kept, and AMP and
PN_PRED read that code's amplitude and prediction.

### Predictor fit

`make fit` runs the VCO phase-noise estimate over a sweep of 40 points at vc 0.9 V, writes the table
`model/pn_table.csv`, fits the five coefficients by least squares and writes them, rounded to 1/128 dB, with
the reset target to `rtl/pn_coef_pkg.sv`. The sweep covers typ bands 0, 7 and 15, slow band 3 and fast band
12, each at vb 0, 5, 9, 12 and 15, with it 8 and 12 in bands 7, 3 and 12 and it 8 in bands 0 and 15. Each
table entry is the free-running VCO's L at 1 MHz, its own white part plus the noise that reaches it through
the bias pins. The figures below come from the `make fit` run committed with 07a972b and recorded in the
noise notes (Phase-noise table and predictor, in `doc/blocks/noise.md`), as estimates from the ISF and
`.noise` on the schematic core with the coil of that time. The product now runs the extracted core at tail
code 8, which the predictor reaches only through its linear tail term. `make fit` has not been run on the
extracted core.

| coefficient | term | fitted | reset value (1/128 dB) |
|---|---|---|---|
| C0 | constant | -125.40 dB | -16051 |
| C1 | amplitude code | +1.136 dB a code | 145 |
| C2 | tail code | +1.070 dB a code | 137 |
| C3 | band code | -0.047 dB a code | -6 |
| C4 | base-bias code | +1.438 dB a code | 184 |

The rms error of the fit is 3.85 dB over the 40 points. A linear predictor cannot follow the bias part of the
noise, which stays low over the lower codes and rises steeply over the upper ones.

### Reset target and its margin

PN_TARGET resets to the worst corner's lowest prediction at it 8 plus a margin of twice the fit's rms error
in fixed point. The lowest predictions are -101.68, -99.98 and -97.01 dBc/Hz at typ, slow and fast, and the
margin is 7.71 dB, so PN_TARGET resets to -89.30 dBc/Hz (-11430). A default start therefore ends with
cal_fail low against every corner's table. The logic bench's cases default_start_meets_reset_target and
target_beyond_reach_raises_cal_fail run a cold start against each corner's table (`make logic`).

The VCO's own white phase noise is lowest at vb 5 to 12, but the bias block's noise rises steeply with the
code near the LiT limit, so the fitted vb term is positive and the predictor's lowest prediction lies at vb 0
in every column of the sweep. Today the calibration therefore keeps vb 0 whenever code 0 meets the target.

### Calibration failure

cal_fail is raised when no base-bias code from 0 to 15 meets PN_TARGET. The logic then keeps the code with
the lowest prediction (the lowest such code on a tie), goes on to the re-check and locks with it. The PLL
works, but its phase noise is only the best that the predictor expects, above the target. cal_fail stays
high until the next calibration starts, and AMP and PN_PRED then hold the values of code 15, the last one
tried.

## Loop model

The loop is modelled in Python in `model/`. The model rows of the results, the logic's bench and the
predictor fit all use it, and its parameters are fitted at each corner from short transistor runs of the
blocks (model notes, in `doc/blocks/model.md`). The folder contains:

- `loop.py` holds the edge-by-edge time-domain model of the VCO, divider, PFD, both pumps, filter and
  control port (`Loop`), its parameters (`LoopParameters`, with `save`, `load` and the paper sizing
  `planned`) and the tuning table (`Tuning`).
- `closed_form.py` is the linear phase-domain loop built from the same parameters. It gives bandwidth and
  peaking (`bandwidth_peaking`), the closed-loop response and the step response.
- `loop_fit.py` takes the parameters from block runs (pump gains and extra charge, PFD pulse, skew and
  window, tuning table and locking range) and compares the model with transistor runs.
- `noise.py` makes the jitter estimate from the ISF and `.noise` (`estimate_jitter`, which is
  `jitter_runs` and then `assemble_runs`).
- `fit.py` runs the phase-noise sweep of `make fit`, writes its table `pn_table.csv` and fits the predictor.
- `measure.py`, `quadrature.py` and `ratings.py` hold the measurements that the benches take from ngspice
  waveforms (edges, phase error, lock decision, power, quadrature and duty cycle, and device voltages
  against the kit's ratings).

The model is run through these make targets:

| target | runs | gives |
|---|---|---|
| `make model` (`CORNER=slow` and so on) | the model bench through `signoff sim`, which measures the blocks at the corner with ngspice, fits `LoopParameters` and writes them to `loop_parameters.json` in its run folder | bw_mhz (narrowest and widest point of the locking range), peaking_db, jitter_ps and cold_start_us |
| `make cold-start` | `tb/cold_start.py`, the logic RTL from reset release to the lock flag against the model at the planned loop (run by hand, `--parameters FILE` takes a saved `loop_parameters.json` and `--corner` the phase-noise table's rows) | cold_start_us |
| `make logic` | the Icarus reset test and the cocotb cases of the logic, with the plant in `tb/plant.py` closing the logic's loops around the model at its planned parameters | logic_bench, logic_cases, logic_reset |

In the CI run of 3ed1dee the model bench took 11.4, 13.5 and 15.0 minutes at slow, typ and fast on three
workers. It now runs on four and starts its noise runs as soon as the tuning is read, beside the pump, PFD
and filter runs. It prints bench_minutes and bench_cpu_minutes, and each ngspice run that
`benches/deckrun.py` starts leaves its core and wall seconds in `cost.txt` in the run's folder. The
parameters that `make model` fits are the pump gains at fb 20 ps late and early (the slope near lock), the
current between pulses, the PFD's pulse, skew and window, the filter's R, C1 and C2, the preset switches and
vpre, the control port and the tuning table. The lock bench fits its own pump gains and extra charge from a
charge table made on the settling runs' deck. The model can also be run directly from the repository root:

```python
from model import closed_form
from model.loop import Loop, LoopParameters

p = LoopParameters.planned()         # or LoopParameters.load("loop_parameters.json")
bw_hz, peaking_db = closed_form.bandwidth_peaking(p, 600e6)   # at K_v 600 MHz/V
loop = Loop(p, band=7, vc=0.9, vi=0.9, phase=100e-12)
run = loop.run(500)                  # phase error, vc, vi and flag at each ref edge
```

## Results

Every row comes from `signoff run` in `.ci/run` on a clean clone of commit 2657ea6 (2026-12-23, 8 cores,
nothing else of ours running, 47 minutes), unless it names another run. That run ended SIGNOFF OPEN for the
loop and SIGNOFF PASS for the drawn core. Every figure that involves the VCO comes from the drawn core's
extraction with its route estimates, at the operating table's codes (vb 9, 13 and 5, tail code 8), which the logic keeps only by override; at its reset target the calibration keeps vb 0. The pumps run
at code 3, the coil is the 0.381 nH one, and the other blocks are schematics. Limits are the specification's, and rows
marked own are the project's. The margin is the distance from the worst judged corner's figure to its limit,
and a row over its limit reads "missed by". Every missed row stands in `signoff/pending` with its best figure.

| figure | limit | typ | slow | fast | margin, worst corner | run, source |
|---|---|---|---|---|---|---|
| frequency range at -40 / 125 C | lowest at most 15.6 GHz, highest at least 16.4 GHz | 14.86 to 16.99 / 14.77 to 16.84 GHz | 14.29 to 16.62 / 14.17 to 16.44 GHz | 15.50 to 17.36 / 15.42 to 17.28 GHz | 99 MHz (fast, -40 C, lowest), 39 MHz (slow, 125 C, highest) | `vco`, extracted core |
| smallest band overlap at -40 / 125 C | at least 1 MHz | 190 / 132 MHz | 212 / 183 MHz | 77 / 67 MHz | 65.8 MHz (fast, 125 C) | `vco`, extracted core |
| span of local K_v over the locking range (own) | at most 2 | 1.948 | 1.595 | 1.865 | 0.052 (typ) | `vcogain`, extracted core |
| reach over the window (own) | at least 2.5 band steps | 2.57 | 2.55 | 2.97 | 0.05 band steps (slow) | `vcogain`, extracted core |
| control port pole (own) | at least 80 MHz | 110.0 MHz | 93.1 MHz | 130.6 MHz | 13.1 MHz (slow) | `vcogain`, AC run, extracted core |
| pushing from vdd and vddl over K_v, worst of vc 0.4, 0.9, 1.4 V (own) | at most 0.1 | 0.128 | 0.109 | 0.125 | missed by 0.028 (typ) | `vcogain`, extracted core |
| pushing with a 1 MHz ripple over K_v (own) | at most 0.1 | 0.191 | 0.202 | 0.166 | missed by 0.102 (slow) | `vcogain`, an estimate from the AC transfer and the DC sensitivities |
| best base-bias code of phase noise at 10 MHz, and its distance from the table's (own) | 1 to 14, within 1 | 10, +1 | 13, 0 | 7, +2 | missed by 1 code (fast) | `vcogain`, the VCO's own noise from the ISF and `.noise` |
| static phase error, worst of vc 0.4, 0.9, 1.4 V | at most 30 ps | 7.00 ps | 11.96 ps | 11.61 ps | 18.04 ps (slow) | `pump`, schematic |
| static phase error, 20 mismatch samples (own) | at most 30 ps | | 4.09 to 20.67 ps | | 9.33 ps (slow) | `pumpmm`, schematic |
| up and dn width at zero error (own) | 100 to 150 ps at slow | | 129.7, 133.2 ps | | 16.8 ps (slow, the only corner judged) | `pump`, schematic |
| current into vc between pulses after enable, supply ramp and held up (own) | at most 50 nA | 4.60 nA | 13.68 nA | 6.83 nA | 36.32 nA (slow) | `pump`, schematic |
| reference spur at 16 GHz | at most -40 dBc at slow | | -61.24 dBc | | 21.24 dB (slow) | `pump`, ripple on the schematic with K_v of the extracted core |
| quadrature error, 20 mismatch samples | at most 2 deg at slow | | 0.133 to 1.775 deg | | 0.225 deg (sample 18) | `quad`, extracted core |
| duty cycle, 20 mismatch samples | 48 to 52 % at slow | | 48.21 to 51.79 % | | 0.21 % at both ends | `quad`, extracted core |
| counter window and count at the crossings (own) | exactly 512 | | 512, 512 at -40 C, 1.89/1.26 V | 512, 512 at 125 C, 1.71/1.14 V | met exactly | `counter`, schematic |
| closed-loop bandwidth over the locking range, pump gains near lock | 3 to 8 MHz | 3.03 to 7.01 MHz | 3.07 to 5.82 MHz | 3.45 to 7.37 MHz | 0.03 MHz (typ, narrowest point) | `model`, closed form fitted to runs on the extracted core |
| peaking over the locking range, pump gains near lock | at most 1.5 dB | 1.16 dB | 0.99 dB | 1.25 dB | 0.25 dB (fast) | `model`, closed form fitted to runs on the extracted core |
| random jitter, 10 kHz to 100 MHz | at most 1.5 ps (stretch 1.1 ps) | 0.165 ps | 0.247 ps | 0.134 ps | 1.253 ps (slow), stretch met | `model`, an estimate from the ISF and `.noise`, extracted core |
| the bias block's share of that jitter (own) | at most 0.06 ps | 0.064 ps | 0.079 ps | 0.075 ps | missed by 0.019 ps (slow) | `model`, an estimate from the ISF and `.noise`, extracted core |
| cold start to lock | at most 30 us | 14.40 us | 15.79 us | 15.79 us | 14.21 us (slow and fast) | `model`, logic RTL against the model fitted to runs on the extracted core |
| largest thin / thick MOS voltage | 1.65 / 3.3 V at fast, 125 C | | | 1.514 / 2.049 V at 125 C | 0.136 / 1.251 V | `stress`, extracted core, settled peaks over the 4 by 4 code grid |
| npn13G2 V_CB, reverse V_EB, mean V_CE | 3.8, 1.0, 1.6 V at fast, 125 C | | | 1.826, 0.745, 1.464 V at 125 C | 1.974, 0.255, 0.136 V | `stress`, extracted core, settled peaks (largest drift 1.67 mV) |
| vbase's DC drop under twice the largest base current (own) | at most 10 mV at fast, 125 C | | | 3.31 mV | 6.69 mV | `stress` |
| largest thin MOS voltage in the pump with vc and vi at a rail (own) | at most 1.65 V at fast, 125 C | | | 1.510 V at 125 C | 0.140 V | `cpstress`, schematic |
| settled and in lock, settling residual over the last 16 of 500 cycles | 1, residual within 30 ps | 1, -0.57 ps | 1, 15.79 ps | 1, 5.55 ps | 14.21 ps (slow) | `lock`, settling run from vpre, extracted core with the bench aid |
| ten cycles on the whole deck, tank edges and first errors of the early and late runs against an aim of +-40 ps, vi with the sign | 1, with 320 +- 1 edges and first errors within 20 ps of the aim | 1 (320 and 320 edges, +39.2 and -40.8 ps) | 1 (320 and 320 edges, +39.8 and -39.9 ps) | 1 (319 and 319 edges, +38.9 and -41.2 ps) | met at every corner | `lock`, whole deck with the counter's input load, extracted core |
| model against the settling runs, largest difference | at most 20 % | 3.4 % | 6.9 % | 5.3 % | 13.1 % (slow) | `lock`, model from the charge table against the settling runs |
| power, both supplies, all lane loads | at most 60 mW at typ | 57.74 mW | not run | not run | 2.26 mW (typ, the only corner judged) | `lock`, whole deck at typ |
| operating codes, vb and tail | | 9, 8 | 13, 8 | 5, 8 | no limit | `model/operating_codes.csv` |
| logic bench failures, cases, outputs unknown after reset | 0, at least 5, 0 | 0, 30, 0 | | | met, 25 cases above the least | `logic`, RTL in Icarus |
| logic through the kit's OpenROAD flow with the design's own track and global-route scripts, route violations and errors of the kit's DRC deck without its density rules | 0, 0 | 0, 0 | | | met | `flow` |
| setup / hold slack of the routed logic at the slow and fast Liberty corners, 5 % derate | at least 0 ns | 5.885 / 0.488 ns at slow, 11.28 / 0.081 ns at fast | | | 0.081 ns (hold, fast) | `flow`, OpenSTA with the flow's parasitics |
| logic power at the typical Liberty corner, 10 % input activity (own) | at most 0.5 mW | 4.71 mW | | | missed by 4.21 mW | `flow`, OpenSTA estimate |
| power with the logic added | at most 60 mW at typ | 62.45 mW | | | missed by 2.45 mW | goal power_with_logic_mw, 57.74 mW of `lock` and 4.71 mW of `flow` |
| drawn VCO core, DRC with the kit's KLayout deck | no errors | passed | | | met | `signoff run signoff/vco_core.toml`, drawn layout |
| drawn VCO core, LVS of the extraction against the core's schematic | match | passed | | | met | `signoff run signoff/vco_core.toml` |
| drawn VCO core at the centre band, vc 0.9 V (own) | frequency 15.6 to 16.4 GHz | 15.92 GHz | 15.85 GHz | 16.00 GHz | 0.25 GHz (slow) | `tank` of `signoff/vco_core.toml`, extracted layout with the route estimates |

The model rows come from the closed form and the edge-by-edge model, fitted at each corner to runs of the
same netlists. Near lock the pumps' gains are about 2.5 times their nominal currents (250 uA and 25 uA at
code 3), and the filter is sized for that gain. The jitter estimate counts the dividers' latches, the TSPC
divider and the PFD's paths. The bias block's share fell from 0.336, 0.423 and 0.523 ps at typ, slow and
fast (CI run of df9245f) to 0.064, 0.079 and 0.075 ps with the tail DAC's gate filter, quieter vbase and
vwell amplifiers and the VCO's slower tail filter (`doc/notes/bias-noise-share.md`), still over its 60 fs
line; the TSPC divider now gives the largest share at every corner (0.124, 0.202 and 0.080 ps). Every CI run on the extracted core before commit 3646dbc printed a jitter that does not hold
(1.377, 1.339 and 0.385 ps in the CI run of 3485c6e), because the base-bias pushing run moved the tail code
as well; each pushing run now moves one code from the base run's codes (the operating table's) and is
compared with the period run at those codes. The stress rows come from runs that last until their rated
peaks settle, on a 4 by 4 grid of base-bias and tail codes (`doc/notes/stress-settled-peaks.md`).

The settling runs have the behavioural oscillator and divider of the bench aid, fitted at the corner to the
loaded VCO on the extracted core and presenting its control port, with the bias, reference buffer, PFD, pumps
and loop filter as transistors. The whole transistor settling run does not fit in the 30 minutes a corner
that a bench may take, so the lock bench uses the two runs that the specification allows, these settling runs
and ten cycles on transistors. From commit 3aef445 on, the ten-cycle runs and their warm-up leave out the
counter, which the loop does not pass through, and present the load of its inputs in its place (at typ they
read the same to the printed digit as the whole deck, doc/notes/lock-ten-cycles-counter.md); the power row at
typ takes a run of the whole deck.

## Plots

The tuning, lock and phase-noise plots come from runs on commit f385a3c, when the loop still ran the VCO
core's schematic at tail code 8, and its lock and model runs printed the same rows as the CI run of
a4067d8. So do the two model comparisons of the lock bench. The loop has since moved to the extracted core,
and these plots have not been drawn again. The whole transistor comparison still comes from an older run, named with it. `python3 benches/plots.py` draws the tuning and lock plots from
the runs of `make tuning` and `make lock`, and `python3 benches/noise_plots.py` the phase-noise plots, with
the options given below. `make layout-plot` redraws the layout plot.

![Tuning curves at typ](plots/tuning_typ.png)

The tuning curves of the 16 bands at typ over the 0.4 to 1.4 V window, in 0.25 V steps, come from
`make tuning` on commit f385a3c (schematic, the transistor VCO with its bias block, divq and peak detector as
loads, vc forced). They span 14.76 GHz in band 15 at 0.4 V to 17.53 GHz in band 0 at 1.4 V, and the grey
band marks 15.6 to 16.4 GHz.

![Lock at typ](plots/lock_typ.png)

The lock transient at typ is the settling run from vpre of `make lock`
(`signoff sim signoff/goulitclock.toml lock --corner typ`) on commit f385a3c, drawn by
`python3 benches/plots.py --whole none`. That run simulates the schematic of the bias, reference buffer, PFD,
pumps and loop filter with the bench aid's behavioural VCO and dividers, fitted at typ to the transistor VCO.
It starts at vc 0.9017 V with a first error of +106.7 ps, is locked by the bench's rule and ends with a
residual of 5.83 ps over its last 16 of 500 cycles, while vi rises toward the lock voltage of 0.927 V. The
plot holds the lock bench's settling run only, because no whole transistor settling run of
`make lock-whole` was made on this commit. In the same bench the model's largest difference over both
settling runs was 3.5 %, and the whole transistor deck's early run drew 57.42 mW.

![Phase noise by source at typ](plots/phase_noise_typ.png)
![Phase noise by source at slow](plots/phase_noise_slow.png)
![Phase noise by source at fast](plots/phase_noise_fast.png)

The closed-loop phase noise by source at typ, slow and fast is an estimate from the ISF and `.noise`. It comes
from both the schematic, which gives each source's noise, and the model, whose loop shapes it. At each corner
`make model` (`signoff sim signoff/goulitclock.toml model --corner typ`, and so on) on commit f385a3c fitted
the loop parameters to the blocks' runs, and
`python3 benches/noise_plots.py --run --corner typ --params FILE`, with FILE the `loop_parameters.json` that
the model run wrote in its folder under `build/signoff/`, ran the estimate again and drew the plot. The
totals from 10 kHz to 100 MHz are 0.508, 0.708 and 0.523 ps, equal to the model runs' jitter rows. The bias
block and its DACs give 481, 659 and 511 fs of the totals, and the TSPC divider and the fb buffers 129, 219
and 79 fs. The same model runs put the bandwidth at 4.89 to 6.60, 5.15 to 6.69 and 3.59 to 6.50 MHz and the
peaking at 0.85, 0.71 and 1.23 dB over the locking range.

![Settling run from vpre against the model at typ](plots/lock_model_settle_typ.png)
![Phase step against the model at typ](plots/lock_model_phase_typ.png)

The two settling runs of the same `make lock` at typ on commit f385a3c, from vpre and from the lock voltage,
ran on the schematic with the bench aid's behavioural VCO and dividers, and `python3 benches/plots.py
--tuning none --whole none` drew them. The model beside each is the one that the lock bench compares, with
its pump gains from the charge table of the runs' own deck, started from the same state. Its largest
difference over both runs was 3.5 % of the step.

![Whole transistor settling run against the model at typ](plots/lock_model_whole_typ.png)

The whole transistor settling run of `make lock-whole` at typ on commit 95cf53f (schematic, 126 cycles from
+388.3 ps) is drawn beside the model fitted at typ and started from the run's first error, which stays
within 38.8 ps of it, 10.0 % of the first error.

![VCO core layout](plots/vco_core_layout.png)

The drawn VCO core (436.4 by 390.2 um with the tail filter's bypass, `doc/notes/vco-tail-filter-bypass.md`)
is plotted by `make layout-plot` from the GDS of `make layout`, with implants, wells, markers and vias
hidden, and was redrawn from the layout of commit c07fb88 onward. It is the drawn layout, not a simulation.

## Known limits of this release

- The logic takes 4.71 mW at 10 % input activity against its 0.5 mW budget line (CI run of 2657ea6), nearly
  all of it in its clock tree and flip-flops, because it has no clock gating (`doc/blocks/flow.md`). With it
  the IP draws 62.45 mW at typ, over the 60 mW limit, since tail code 8 takes the analog part from 54.57 to
  57.74 mW.
- The logic's DRC figure leaves out the kit's global density rules, which a chip meets with its fill.
- The VCO's pushing is 0.128, 0.109 and 0.125 of K_v at typ, slow and fast, the worst of vdd and vddl at vc
  0.4, 0.9 and 1.4 V (CI run of 2657ea6), above the tenth we aim at. vddl reaches the tank through the
  bank switches' gate drivers, and at 1 MHz the tail gate (through the x48 copy's drain-gate capacitance)
  and vwell pass vdd's ripple (an estimate from the AC transfer, 0.166 to 0.202 of K_v,
  `doc/notes/vco-pushing-1mhz.md`).
- At fast the phase-noise curve against the base-bias code is within about 0.1 dB from code 4 to 7, so its
  best code (7 in the CI run of 2657ea6) lies two codes from the table's 5, which keeps the K_v span under 2
  (code 6 read 2.013, `doc/notes/vco-pn-table-code.md`).
- Near lock the pumps' gains are about 2.5 times their nominal currents, because the up current
  follows its gate about 150 ps late, longer than the PFD's reset pulse. The filter is sized for the gain
  near lock, so away from lock the loop runs at about half its bandwidth and acquires more slowly
  (`doc/notes/model-small-signal-gain.md`).
- The bias block's share of the jitter is 0.064, 0.079 and 0.075 ps at typ, slow and fast (model bench in
  the CI run of 2657ea6, an estimate from the ISF and `.noise`), against a 60 fs line in the budget. At the
  LiT optimum the frequency moves with the tail current, and the VCO's tail filter resistor and tail copy
  and vwell's amplifier set what is left (`doc/notes/bias-noise-share.md`).
- When quiet rises after the calibration, the VCO's tail current drops by about 0.4 % at fast, a frequency
  step of about 2 to 3 MHz that the loop follows (`doc/notes/vco-tail-filter-bypass.md`).
- The jitter estimate leaves out the reference buffer's squaring stage and output inverters, the pumps'
  drive timing, the PFD's upb and dnb paths and the counter's clock inputs (`doc/blocks/noise.md`).
- The routes from the drawn VCO core to the coil, the choke, divq and the peak detector are not drawn, and
  `vco_routes` stands for them (`doc/notes/vco-route-loads.md`). The coil went from 0.396 to 0.381 nH
  to keep the band plan inside the range with them (`doc/notes/vco-band-plan-routes.md`).
- The PFD's dynamic flops come out of a simulator's operating point at mid-supply, so every loop deck
  starts them idle through `.ic`.
- The lock and model benches' own decks drive the PFD straight from ref and fb, without the two equal
  buffers that `pll` puts in front of it. The whole-deck runs use `pll` itself.
- The whole deck's operating point needs 1 Gohm node shunts, the bias block's node set and solver retries
  (`doc/notes/lock-operating-point.md`), and fails at fast above -40 C once fb drives the PFD
  (`doc/notes/stress-loop-operating-point.md`).
