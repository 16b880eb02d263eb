# Up gates of the pump in their third state

## What failed

The model's pump gains, read as charge per cycle of pfd and cp with vc and vi held, scattered between vc
points and corners. At typ and vc 0.4 V the pump deck read 548 fC a cycle into vc at zero error, an up
gain of 23.6 uA against 240 uA down, while the pump bench found a null of -23.8 ps there.

## Cause

We reran the model's pump deck at typ and 0.4 V with the up gates, the up source node and the dump node
saved (2026-12-20, schematic). From the operating point on, the proportional pair's output-side gate
(gupon) sat at 0.06 V and its dump-side gate (gupoff) at the up source, 1.23 V: the output switch was on
and the dump switch off, so the whole proportional up current flowed into vc between pulses, and the
dump node fell to 0.02 V. The integral pair started idle.

The up gates are AC coupled and restored by a cross-coupled pMOS pair, each gate pulled up to the pair's
source while the other is low. Idle (output gate high, dump gate low) and this inverted state are both
steady states of that pair. Nothing holds the low gate but its charge, so the pulses' edges move both
gates and back again without flipping the pair. The 2.7 Mohm pull of the dump gate towards bp, added
against the state with both gates high (`cp-gate-restore.md`), is far weaker than a restore pMOS that is
on. In the operating point only rshunt (1 Gohm to ground) defines the low gate, so Newton's method can
land in either state. The pump bench starts the dump node at vc through `.ic`, and the settling run locks
at every corner, which a stuck up current would not allow.

The lock bench's early and late runs on the whole deck landed in it at fast. In the clean-clone CI run of
740d026, vc in the early run at fast rose from 0.905 V to 1.8 V within 10 ns, vi by 52 mV over the run,
and both runs drifted by about -35 ps a cycle. lock_cycles and model_agreement passed there only because
they are judged on the count and on the difference of the two runs. A 4 ns run of the same deck with the
gates saved (2026-12-21, outside CI) read the output gate at 0.13 V and the dump node at 0.02 V at fast,
and idle gates at typ; with the gates started idle through `.ic`, vc stayed within 12 mV of its start at
fast over the same 4 ns, and the gates were idle at typ and slow too.

## Fix in the benches

The model's pump deck and its phase-path deck now start both up pairs idle through `.ic` on the four
gates (`Bench.cp_idle` in `benches/loop_decks.py`), as they start the PFD idle. A run of the pump deck at the
three corners and 0.4, 0.9 and 1.4 V (2026-12-20, schematic, outside signoff) then read:

| corner | vc | charge at zero error, vc / vi | ip up | ip dn | ii up | ii dn |
|---|---|---|---|---|---|---|
| typ | 0.4 V | 9.5 / 0.48 fC | 243.2 uA | 224.3 uA | 23.4 uA | 21.3 uA |
| typ | 0.9 V | 8.8 / 0.40 fC | 248.3 uA | 224.2 uA | 23.7 uA | 21.3 uA |
| typ | 1.4 V | -1.2 / -0.96 fC | 223.5 uA | 214.2 uA | 16.2 uA | 19.0 uA |
| slow | 0.4 V | 7.4 / 0.19 fC | 200.0 uA | 196.3 uA | 19.4 uA | 18.6 uA |
| slow | 0.9 V | 5.6 / -0.03 fC | 206.3 uA | 198.0 uA | 19.6 uA | 18.7 uA |
| slow | 1.4 V | -3.5 / -1.46 fC | 190.6 uA | 193.5 uA | 11.9 uA | 16.7 uA |
| fast | 0.4 V | 12.0 / 0.75 fC | 292.0 uA | 251.6 uA | 28.0 uA | 24.0 uA |
| fast | 0.9 V | 11.6 / 0.70 fC | 298.9 uA | 253.3 uA | 28.5 uA | 24.1 uA |
| fast | 1.4 V | 0.5 / -0.58 fC | 258.8 uA | 237.7 uA | 20.2 uA | 21.0 uA |

The gains now move smoothly with vc and corner, within the pump bench's range.

## The lock bench's whole-deck runs

Commit 3d93916 started the up gates idle in the lock bench's whole-deck runs with the pump enabled too. In
its clean-clone CI run the runs at fast then held: early from +18.3 to +7.4 ps, late from -61.7 to
-61.6 ps, vi within 1.2 mV, and a step agreement of 2.1 %. Typ kept its start (+328.4 and +248.7 ps) and a
step agreement of 1.5 %. But the early and late runs at slow started at -476.5 and -556.3 ps instead of
+18.3 and -61.6 ps, the step comparison there covered 10 reference cycles instead of 11, and lock_cycles
failed at slow (cycles_ok 0). Every count was 32 and the printed vi changes and drifts have the right
signs, so the failing term is the bench's demand for 20 fb windows over the two runs. The gates' `.ic` levels are guesses from vdd, not the levels that the deck
settles to, and at slow their release moved vc by about -77 mV within the first nanosecond of the 4 ns
run. Commit b55ccaa took that change back, so the early and late runs at fast still run with
a stuck up current. Listed as case-lock-cycles-fast-stuck-pump in `signoff/pending` at the time.

The slow runs moved because their warm-up was another deck (pump disabled, no start state), not because
of the gates' `.ic`. The warm-up is now the ten-cycle runs' own deck with the same start state, paused
after its first fb edge, and every deck with the pump enabled starts the gates idle. In `signoff sim` of
the lock bench (schematic, 2026-12-21) the warm-up's vc at fast stayed within 1.5 mV of its 0.904 V
start, and the early and late runs started at +39.0 and -41.2 ps at fast and +39.3 and -40.6 ps at
slow, each within 2 ps of its aim, with 320 tank edges in ten reference periods and vi moving with the
sign of the run's own error. The case was removed from `signoff/pending`.

## Not fixed in the circuit

The inverted state is a fault of the pump, not only of the simulation: if the pair lands in it at
power-up, the whole up current flows into vc and the loop cannot lock. Attempts, all on the schematic at
typ unless named, none landed:

1. A 0.54 Mohm rhigh from the output gate to the pair's source. Started inverted through `.ic` and run
   for 240 ns at typ and 0.4 V, the pair left the inverted state after about 100 ns and was idle by
   170 ns. The proportional gains did not move (231.1 against 231.8 uA up). The same pull on the
   integral pair halved its up gain (10.1 against 21.4 uA, and 1.7 uA with 2.7 Mohm), because the
   resistor's own capacitance, about 10 fF a 200 um, loads a gate fed through 10 fF.
2. The integral coupling capacitors raised from 10 to 37 fF with both pulls: the integral gains came back
   (27.7 / 25.0 uA at typ and 0.4 V, 22.8 / 22.8 uA at slow), but the operating point of the pump deck
   failed at fast and 0.4 V at every retry, and a `.nodeset` on the gates helped with some guesses and not
   with others.
3. The same with `.ic` on the gates converged at fast, but the pump bench, the stress bench, the rail
   stress deck, the noise decks and the whole deck would each need a start state, and none of those was
   rerun.

The case stays in `signoff/pending` as case-cp-up-gate-third-state.

## Fixed in the circuit

The coupling capacitors and the restore pairs are gone. Both up pairs and both down pairs are now driven
by DC-coupled current-mode stages (see the drive note), so the gates follow up and upb at every instant and
the third state no longer exists. The nodes gupon and gupoff remain, now driven, and giupon and giupoff no
longer exist, because the integral switches share the proportional gates. The pump bench runs an enable
edge with the PFD idle, a supply ramp and up held from the operating point at every corner, with no start
state given to the pump, and reads the quiet current into vc and vi (typ 25.7 nA, fast 7.3 nA).
