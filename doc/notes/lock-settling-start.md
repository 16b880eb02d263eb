# Start state of the settling run

## What failed

The settling run (bench aid for the oscillator and dividers, transistors for the bias, reference buffer,
PFD, pump and filter) overshot by about 40 % after its 100 ps phase step, while the model and the closed
form gave under 1 dB of peaking. Against the model started from the run's first error it read 68.7,
129.1 and 90.3 % at typ, slow and fast (clean-clone CI run of 740d026).

## Cause

The settling deck set only vc and vi. The operating point left the PFD's dynamic flops with up set, and
the pump's dump node (xcp.dump) at 0 V. The dump node took about 30 reference cycles to reach vc, and
meanwhile the loop got about twice the up charge a cycle. The bench aid's fb also started high, which set
the dn flop in the operating point, so an early reference pulse was needed to clear it.

## Fix

Every deck with the pump enabled now starts the phase path from one set of `.ic` terms
(`Bench.start_state` in `benches/loop_decks.py`): the PFD's xu, xd, qbu and qbd at vddl, the dump node at
the run's starting vc. Until the pump's DC-coupled drive, the pump's up gates were started idle too;
that drive holds no state on charge, so its gates need no start state (`cp-drive.md`). The bench aid's first fb edge comes 0.95 ns after
the start, inside the first half period, so fb starts low, and the early reference pulse is gone. The
aid's fb edge is the 10 to 90 % rise of fb measured by the lock bench's warm-up on the whole deck at the
corner (61.8 ps at typ), not a fixed 62 ps.

The first lock bench run with this start (`signoff sim` of the lock bench at typ, schematic, 152 cycles
of each settling run) read:

| run | first error | largest error | after 150 cycles | model, largest difference |
|---|---|---|---|---|
| phase step, from the lock voltage 1.024 V | +109.5 ps | undershoot to -38.3 ps near cycle 60 | -27.5 ps | 13.4 % of the step |
| frequency and phase step, from vpre 0.902 V | +113.4 ps | +169.3 ps near cycle 16 | +55.7 ps, falling about 0.5 ps a cycle | 10.2 % of the largest error |

The phase step now comes to rest at the pump's null with about 10 ps of overshoot, and the model follows
both runs. The run from vpre had not settled after 150 cycles. Its error decays with the integral path's
time constant, about 190 reference cycles at typ, so that run now lasts 500 cycles and its last 16
cycles give the settling residual, held to 30 ps.

With 500 cycles (the present code at typ) the run from vpre started at +128.7 ps, peaked at +178.8 ps,
crossed zero near 770 ns and ended at -12.05 ps, locked by the bench's rule, while the phase step ended at
-28.75 ps. The run from vpre still approaches the null from above at its end, so its residual reads about
16 ps less than the null. Both runs start 25 to 35 ps later than the aimed 100 ps, because their
reference buffer drives the PFD alone, while the buffer delay is measured with the logic divider and the
counter as loads. The model starts from each run's own first error, so this does not enter the
comparison.

## Model agreement at fast

The first lock bench run at fast with this start read 22.4 % against the run from vpre and 22.0 % against
the phase step. The model went down to -67.8 ps near cycle 90 of the phase step, where the transistors
turned at -43.8 ps, and the shapes agreed otherwise. The model's leak into vc was the pump deck's charge
at zero error less what the phase path's pulse and skew give. The phase path's pulses (63.1 ps up and
74.3 ps dn, with its real ref and fb edges) are not the pump deck's own (66.7 and 71.7 ps, from 30 ps
source edges), so 0.8 uA of the pulses' difference was counted as leak. The leak is now taken with the
pump deck's own widths, which it measures at zero error. The same runs, compared again with that leak,
read 17.8 and 15.8 %.

The run at slow read 25.3 % against the phase step and 17.8 % against the run from vpre, but its model
took the PFD's pulse and skew from a phase-path run at 1.4 V instead of the lock voltage, because a loop
over the pump's vc points reused the name of the bench's vc. With that mended and the phase path rerun at
0.855 V (outside signoff, same folder), the comparison read 25.4 and 16.7 %. At slow the transistors
correct faster than the model: the phase step crosses zero near cycle 27 against 35, and turns at
-51.5 ps against -41.0 ps. The model's pump gains there come from the pump deck (200 to 206 uA up, 194 to
198 uA down), and whether the loop sees larger gains with vc free than with vc held was not checked.
model_agreement stays in `signoff/pending`.

## After the pump's DC-coupled drive

With the new drive the same comparison read 30.9, 36.8 and 28.2 % (clean-clone CI run of c92d1e0).
The model's leak, read from the pump deck at zero error, was not a current but the leftover of
rectangular pulses on a pump that is far from them, and the model's ref edges kept time while the
reference buffer's delay settled during the runs. Both are mended in `model-zero-error-charge.md`.
