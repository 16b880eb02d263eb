# logic

The logic starts the PLL, finds the VCO band, calibrates the VCO's base bias for the lowest power that
meets a phase-noise target, and watches lock. It is synthesisable SystemVerilog in `rtl/`, one module a
file:

- `ctrl_top` holds the reset and input synchronisers, the reference-loss flag and the code multiplexers;
- `seq` is the start-up sequencer and runs the counter's window handshake;
- `band_search` makes the binary band search and the re-check;
- `bias_cal` sweeps the base-bias code and evaluates the phase-noise predictor;
- `lock_det` takes and drops lock from the counter and the PFD's window flag;
- `regs` is the register file.

Everything runs on clk_logic, the reference divided by 8 (62.5 MHz at 500 MHz). rst_n is asserted
asynchronously and released through two flops. done, outwin and refok reach the logic through two-flop
synchronisers. q is read only after the synchronised done, when the counter holds it. cmp is sampled
directly, because it changes a few hundred ps after the logic's own pkclk edge and then holds for the
cycle.

## Ports

| port | direction | function |
|---|---|---|
| clk_logic | in | 62.5 MHz logic clock from the reference divider |
| rst_n | in | reset, active low |
| en | out | bias enable, low only in reset |
| band[3:0], vb[3:0], it[3:0] | out | VCO band, base-bias and tail codes in use |
| icp[1:0] | out | pump code in use |
| cpen | out | pump enable |
| preset | out | loop-filter preset to vpre |
| quiet | out | bias filters in circuit (high) or bypassed (low), registered |
| thr[4:0], pkclk | out | peak-detector threshold and comparator clock |
| start, cntclr | out | counter window start (one cycle) and clear (one cycle) |
| flagclr | out | clears the PFD's out-of-window flag |
| q[9:0], done | in | counter result and its done flag |
| refok | in | reference monitor, low after 16 fb cycles without a reference edge |
| cmp | in | peak-detector comparator |
| outwin | in | PFD's sticky out-of-window flag |
| addr[5:0], wdata[15:0], we | in | register port, synchronous to clk_logic |
| rdata[15:0] | out | read data, registered, one cycle after addr |
| lock | out | lock flag |
| cal_fail | out | no base-bias code met the phase-noise target |

## Registers

Every code is read back as the code in use. A write sets the override value in the low bits and its
enable in bit 15, and an enabled override drives the pin whatever the sequencer does. Unlisted addresses
read 0 and ignore writes.

| address | name | access | contents | reset |
|---|---|---|---|---|
| 0x00 | CTRL | rw | bit 0 START (write 1 to restart from the preset, reads 0), 1 MANUAL, 2 BAND_EN, 3 CAL_EN, 4 LOCK_EN, 5 PRESET and 6 CPEN (used in manual mode) | 0x003c |
| 0x01 | STATUS | r, write clears the loss count | bits 3:0 state, 4 lock, 5 cal_fail, 6 refok, 7 reference lost, 15:8 loss-of-lock count (saturates at 255) | |
| 0x02 | BAND | rw | bits 3:0 band in use, bit 15 override enable | 8 |
| 0x03 | VBIAS | rw | bits 3:0 base-bias code in use, bit 15 override enable | 8 |
| 0x04 | ITAIL | rw | bits 3:0 tail code in use, bit 15 override enable | 5 |
| 0x05 | ICP | rw | bits 1:0 pump code in use, bit 15 override enable | 3 |
| 0x06 | THR | rw | bits 4:0 threshold code in use, bit 15 override enable | 0 |
| 0x07 | PN_TARGET | rw | phase-noise target, signed, 1/128 dB (dBc/Hz at 1 MHz) | -11430 (-89.30 dBc/Hz), PN_TARGET_FIT of `pn_coef_pkg` |
| 0x08 to 0x0c | COEF0 to COEF4 | rw | predictor coefficients, signed, 1/128 dB (C0) and 1/128 dB a code step (C1 to C4) | PN_COEF0 to PN_COEF4 of `pn_coef_pkg` |
| 0x0d | AMP | r | last amplitude code | 0 |
| 0x0e | PN_PRED | r | last prediction, signed, 1/128 dB | 0 |
| 0x0f | COUNT | r | last count of the counter | 0 |
| 0x10 | LOCK_CFG | rw | bits 2:0 lock tolerance, 5:3 loss threshold, 9:6 re-check tolerance (counts), 13:10 flag period (cycles, at least 4), 15:14 lock windows | 0xa0d1 |
| 0x11 | WINDOW | r, write clears bits 15:8 | bits 7:0 logic cycles from start to the synchronised done in the last window (255 when done never came), 8 early, 9 late, 10 no done, 11 count fault, 15:12 retried windows (saturates at 15) | 0 |
| 0x12 | AMP_MAX | rw | bits 4:0 largest amplitude code that the calibration may keep | 31 |

The reset value of LOCK_CFG sets a lock tolerance of 1, a loss threshold of 2, a re-check tolerance of 3
counts, a flag period of 8 cycles and 2 lock windows. AMP_MAX resets to the largest code, so no code is
skipped until a bound from the device ratings is written. The phase-noise table's amplitude codes reach 26
at typ, 21 at slow and 25 at fast.

| state | code | preset | cpen | quiet |
|---|---|---|---|---|
| PRESET | 0 | 1 | 0 | 0 |
| SEARCH | 1 | 1 | 0 | 0 |
| CALIBRATE | 2 | 1 | 0 | 0 |
| RECHECK | 3 | 1 | 0 | 1 |
| ACQUIRE | 4 | 0 | 1 | 1 |
| LOCKED | 5 | 0 | 1 | 1 |
| RUN (lock detection off) | 6 | 0 | 1 | 1 |
| MANUAL | 7 | CTRL.PRESET | CTRL.CPEN | 1 |
| FAULT | 8 | 1 | 0 | 0 |

## Bias filters

quiet controls the bypass switches of the base-bias and well-reference filters in the bias block. It is
low in reset and in PRESET, SEARCH, CALIBRATE and FAULT, so every restart and every loss of lock runs its
calibration with the filters bypassed and each code settles within its 13 cycles. It rises on the edge
that leaves these states, which after a calibration is the edge that enters RECHECK.

Any write of VBIAS, of its value or of its override enable, pulls quiet low on the edge that loads the
write and holds it low for at least 63 cycles (1.01 us), in every state including LOCKED and MANUAL. The
hold is also started when the base-bias code in use moves outside a calibration step. This covers a
failed calibration, which moves vb back to its best code on its last cycle, so vbase is not left to
settle through the filter. Writes of other registers leave quiet alone.

## Start-up sequence

After reset the bias is enabled, the filter is preset to vpre with the pumps off, and the codes start at
band 8, vb 8, it 8 and icp 3. The sequence then runs with the preset held until the loop is released.

| step | what the logic does | logic cycles | time at 62.5 MHz |
|---|---|---|---|
| preset | waits for C1 to reach vpre | 188 | 3.0 us |
| band search | four binary steps, then the uncounted bracketing band if any | 4 or 5 counts of about 87 | 5.6 to 7.0 us |
| calibration | vb from 0 upward, 44 cycles a code | 44 to 704 | 0.7 to 11.3 us |
| re-check | one count at the chosen band | about 87 | 1.4 us |
| acquisition | windows until two in a row pass | about 71 a window | 2.3 us or more |

A count takes about 71 cycles: cntclr, a gap, start, 516 reference cycles through the counter's
synchroniser, window and done, and the done synchroniser. Each band change is followed by 16 cycles
(0.26 us) of settling before the count.

### Band search

Band codes rise as the frequency falls. The search tries bit 3 first and keeps each bit whose count is
above 512. After four steps it holds band b, the last band counted above 512, and b + 1. One of the two
was counted at the last step, and the other is counted once more unless b is 15. The band whose count is
nearer 512 is kept, and b on a tie. A count resolves 31.25 MHz of VCO frequency at 500 MHz.

### Calibration

At each base-bias code the logic waits 13 cycles for the bias and 19 for the detector's filter. It then
finds the amplitude code by a 5-step binary search of thr. Each step sets thr, raises pkclk for one cycle
and reads cmp on the next edge, and keeps the bit when cmp is 1. The prediction is

PN = C0 + C1 amp + C2 it + C3 band + C4 vb

in integers, with amp the 5-bit amplitude code and the 4-bit codes in use. The products and their sum
are formed exactly (24 bits) and saturated to 16 bits. The code terms are added while the bias settles,
so only the amplitude term follows the search. The first code whose PN is at or below PN_TARGET is kept,
because the sweep starts at the lowest-power code. A code whose amplitude code is above AMP_MAX is skipped,
so it never meets the target and is kept only as the fallback described below.

### Re-check and lock

The re-check counts the chosen band once more, after the calibration has moved the bias. A count more
than the re-check tolerance above 512 steps one band up (lower frequency), and one that far below steps
one band down. The preset is then released and the pumps enabled.

Lock detection runs count windows back to back and clears outwin with flagclr at the start of each. Lock
is taken after two windows in a row with a count within one of 512 (511 to 513) and outwin clear over the
window. Once locked, a count off by two or more, or outwin found set at a check every 8 cycles, is a loss
of lock. A loss increments the loss count and restarts the sequence from the preset. If lock is not
taken within 16 windows (about 18 us) the sequence restarts as well.

## Calibration failure

cal_fail is raised when no base-bias code from 0 to 15 meets PN_TARGET. The logic then keeps the code
with the lowest prediction among those within AMP_MAX (the lowest such code on a tie), goes on to the
re-check and locks with it. If every code is above AMP_MAX, the code with the lowest amplitude code is
kept, and among equal amplitude codes the one with the lowest prediction. The PLL works, but its phase
noise is only the best that the predictor expects, above the target. cal_fail stays high until the next
calibration starts. AMP and PN_PRED then hold the values of code 15, the last one tried.

## Counter faults

A good window gives the synchronised done 66 logic cycles after start. In the counter bench the window
opens about 4.4 ns after start rises and done rises 2.04 ns after the window closes, so done comes about
1030.5 ns after start, 6.5 ns after one logic edge and 9.5 ns before the next, which samples it into the
two-flop synchroniser. The plant gives the same 66. A window whose done comes more than one cycle early
or late, or not within 132 cycles, is not used. The logic sets WINDOW's early, late
or no-done flag, clears the counter and counts again. A window that ends early is what a leaking window
stage gives, and its count is too low by the same factor, so the band search would otherwise end in the
lowest bands.

After three failed windows of one count the logic raises the count fault instead of a count:

- in SEARCH, RECHECK, ACQUIRE and LOCKED the sequencer goes to FAULT, where the filter is preset, the
  pumps are off and lock is low, and it stays there until CTRL.START, manual mode or a reference loss;
- in MANUAL the lock detector drops lock and starts again, and the sequencer stays in MANUAL.

The flags and the fault bit hold until WINDOW is written. A fault is not counted as a loss of lock. One
failed window in lock delays the next check by up to 2.1 us and keeps the lock flag.

## Reference loss

clk_logic is derived from the reference, so it stops before refok falls. refok low sets the
reference-lost flag asynchronously, and the flag forces preset high, cpen low and lock low without a
clock. When the reference returns, the flag's synchroniser (also set asynchronously) is already high on
the first edge, so the sequencer restarts from the preset, which repeats the 3 us wait before the band
search, and clears the flag. STATUS bit 7 shows the flag. refok rises within two fb cycles of the first
reference edge, before the first logic edge, so the logic sees it already high.

## Manual mode

With CTRL.MANUAL set the sequencer stops in MANUAL, the preset and pump enable follow CTRL.PRESET and
CTRL.CPEN, and the codes come from their overrides. Lock detection runs there while LOCK_EN is set, and a
loss only clears lock. Clearing MANUAL restarts the sequence. The search is skipped while BAND is
overridden, and so is the re-check, and the calibration is skipped while VBIAS is overridden. An override of
THR holds the threshold during the amplitude search, so the calibration should then be disabled.

## Verification

`benches/logic.py` runs the Icarus reset test and then the cocotb cases of `tb/test_ctrl.py` against the
plant in `tb/plant.py`. The plant closes the logic's loops around the loop model (`model/loop.py`) at
its planned parameters. It counts fb edges of the model over the counter's window, sets cmp from the
amplitude code of the phase-noise table and the threshold on each rising pkclk edge (with the
codes of 0.3 us earlier), and sets outwin from the model's out-of-window flag. For the counter-fault cases it can end
chosen windows early, end every window early, or leave done low. It also records each change of vb made
while quiet is high and each rise of quiet within 0.2 us of a change of vb. Every case that checks the
locked state fails on such a record.

| case | what is checked |
|---|---|
| band search at 487.5 and 512.5 MHz | the band kept is the nearest at vpre (within one count), lock within 30 us, vc inside 0.4 to 1.4 V |
| band edges | targets 10 MHz either side of the midpoint of bands 6 and 7, above band 0 and below band 15 |
| calibration that meets the target | COEF0 moved by 1 dB through its register, the first code that meets the target kept, cal_fail low, AMP and PN_PRED of the last code tried |
| calibration that cannot | with the fitted coefficients and with coefficients whose lowest prediction lies inside the sweep: cal_fail raised, code with the lowest prediction kept, lock taken |
| loss of lock and relock | reference stepped from 500 to 510 MHz, lock lost, loss count 1, new band and lock |
| counts of 511 and 513 | lock held through windows of 511 and 513, lost at 514, taken again on windows of 511 and 513 |
| reference removed and restored | preset, cpen and lock forced with the clock stopped, search restarted at band 8, lock again |
| short window retried | the first window of the search ends after 106 reference cycles: WINDOW reads early and one retry, the nearest band is kept and lock is taken |
| short windows stop the search | every window ends after 106 cycles: FAULT within 10 us and held for 200 cycles, preset high, cpen and lock low, WINDOW reads early, fault and two retries; after the counter is mended, CTRL.START gives lock and a clean WINDOW |
| done never comes in the search | FAULT within 15 us with the no-done flag and a window length of 255, then the same restart |
| done lost in lock | one window without done is counted again with lock held; done lost for good drops lock and gives FAULT with the loss-of-lock count still 0, then the same restart |
| calibration under AMP_MAX | tail code 12 and AMP_MAX 25 with falling predictions: codes 3 to 10 skipped and code 11 kept, where code 4 would meet the target; tail code 5 and AMP_MAX 18 with a target out of reach: code 2 kept instead of 15, cal_fail raised; AMP_MAX 20 under every code: code 14 (amplitude code 24) kept instead of 0 |
| quiet through a cold start | quiet low in reset and in PRESET, SEARCH and CALIBRATE, high from the first cycle of RECHECK through lock |
| quiet after a loss of lock | lock at vb 6, reference stepped to 510 MHz: quiet low through the new preset, search and calibration (which starts again at code 0), high from RECHECK through lock |
| quiet on VBIAS writes in lock | a new code, the same word again and the override released: quiet low for 63 to 65 cycles each time, then high, lock and LOCKED held; a write of PN_TARGET leaves quiet high |
| quiet on a VBIAS write in manual mode | quiet high in MANUAL, low for 63 to 65 cycles after the write, state kept; leaving manual mode gives quiet low through the restart |
| register override of every code | band, vb, it, icp and thr follow their overrides and read back, coefficients, target, LOCK_CFG and AMP_MAX (5 bits) read back, manual mode, sequence with band and vb forced |

The reset test (`tb/reset_tb.sv`) holds rst_n low from power-up with no clock, then for four clock
cycles, then runs 640 cycles after release while addr steps through every register. It counts the
outputs, quiet among them, that were ever x or z.

`tb/cold_start.py` runs the RTL from reset release to the lock flag with the register defaults against
the model at one set of `LoopParameters` (`--parameters FILE`, JSON as `LoopParameters.save` writes it)
and prints cold_start_us. The function `tb.cold_start.cold_start` returns the same figure.

## Results

All figures come from the RTL of c81f98a, when the tail code still reset to 8, under Icarus 13 and cocotb 2.1
against the loop model at its planned parameters (`LoopParameters.planned()`, straight tuning lines with band
7 at 16.0 GHz and 600 MHz/V), with the typ rows of the phase-noise table and the coefficients and reset target
of `pn_coef_pkg` as `make fit` wrote them from its sweep of the schematic VCO core (07a972b, 40 points over
three corners).

| figure | value | run |
|---|---|---|
| failed cases (row logic_bench) | 0 of 23 | `signoff sim` of bench `logic` on main after the merge of the counter and VCO work |
| cases (row logic_cases) | 23 | same |
| outputs unknown after reset (row logic_reset) | 0 | same |
| bench CPU time | 1.5 min | same |
| cold start, reset release to lock | 13.26 us | `python3 tb/cold_start.py` |
| kept codes at that cold start | band 7, vb 0, cal_fail 0 | same |
| reset release to lock, calibration through all 16 codes | 24.3 us | case calibration_cannot_meet_target (fitted coefficients), restarted by CTRL.START after the register writes |

The cold start spent its time as follows: preset 3.04 us, band search 5.70 us (four counts),
calibration 0.74 us (code 0 meets the reset target), re-check 1.44 us and acquisition 2.28 us (two
windows). A search with the fifth count and a calibration through all 16 codes add about 1.4 and 11 us.
The model bench's cold_start row runs the same start at each corner's fitted parameters.

The quiet output, its hold and AMP_MAX came after those runs. With them, `python3 benches/logic.py`
passes all 30 cases with no output unknown after reset, in 1.9 min of CPU time, and `python3
tb/cold_start.py` still gives 13.264 us with band 7, vb 0 and cal_fail 0.

Synthesis with `yosys -p "read_slang rtl/*.sv; synth -top ctrl_top"` gives 2910 generic cells, 431 of
them flip-flops, and no latch (2767 and 410 before quiet and AMP_MAX).
