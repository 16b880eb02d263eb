# Pump currents read with the steering held

The first model bench read the pump currents as operating points of cp with up, upb, dn and dnb held by
sources and vc and vi forced. At typ, with the up steering gates AC-coupled from the PFD, this gave no up
current at all (under 2 nA into vc with up held high at 0.4 V) while dn gave 85 uA, and the operating point
of the deck failed until rshunt was raised. A held input never reaches a gate behind a coupling capacitor,
so the DC reading says nothing about the pump in a pulse.

We now read the currents in a transient of pfd and cp, with ref and fb from 50 ohm sources and vc and vi
held. The first cycle puts both edges together, because the flops come out of the operating point set and
otherwise pair each fb edge with the next cycle's ref edge. Three cycles follow with ref 600 ps ahead of
fb, and three with it 600 ps behind. The up current is the mean into vc over the up-only part of the last
early cycle, from 200 ps after the ref edge to 50 ps before the fb edge, and the dn current likewise. A
last cycle at zero error gives the current between pulses, read 1.2 to 1.95 ns after its ref edge, clear of
the tail of the previous pulse.

The plateau currents were not what the loop sees either. At typ the up current read 19.5 uA at 0.9 V
against 182 uA down, and the model built on it drifted away from a 100 ps step, while the settling run
with the same pfd, cp and lf locked from it cleanly. Three
cycles of 600 ps pulses move the coupling capacitors of the steering gates far from where the loop's short
pulses keep them.

The pump's gains are now read as the loop uses them. With vc and vi held, the PFD runs a few cycles at
zero error, then with fb late and then early, and the net charge into vc and vi is integrated over the
last cycle of each. The up gain is the charge that the extra up time adds, and the dn gain the charge that
the extra dn time takes. The charge at zero error, less what the model's pulse and skew give,
becomes the model's current between pulses.

The first version used two cycles at each error and 50 ps of error. At typ, in the state of cp at the
time, the charges had not settled after two cycles. At 0.9 V the charge at zero error read -8.9 fC after
two cycles and +16.1 fC after four, and 50 ps more up added under 2 fC in both, against 13 to 29 fC for
50 ps more dn. The integral pump's 1 fC step was lost in that drift, and its up gain at 0.4 V came out
negative, so the bench stopped. With 150 ps of error and three cycles at each (PUMP_ERROR and PUMP_REPEAT
in `benches/loop_decks.py`) every gain came out positive at typ:

| vc | ip_up | ip_dn | ii_up | ii_dn |
|---|---|---|---|---|
| 0.4 V | 341.4 uA | 189.9 uA | 31.0 uA | 25.6 uA |
| 0.9 V | 35.5 uA | 163.4 uA | 17.3 uA | 16.5 uA |
| 1.4 V | 91.8 uA | 262.5 uA | 17.8 uA | 20.5 uA |

The weak up gain at 0.9 and 1.4 V agrees with the plateau reading, so it belongs to the pump as it stood
and not to the method. It costs 2.3 core-minutes for the three voltages.

That run's pump deck started its PFD from the operating point, which leaves the transistor PFD's flops near
mid-supply and the AC-coupled up gates in whatever state that gives (`doc/notes/pfd-start-state.md`). The
pump deck now starts the PFD idle through `.ic`. In the clean-clone CI run of e9b6c76 the gains at typ
read 23.6, 253.3 and 224.4 uA up against 239.7, 218.3 and 208.7 uA down at 0.4, 0.9 and 1.4 V, and the
charge at zero error at 0.4 V was 548 fC a cycle into vc. The pump bench, which holds vc through its own
filter and fits the null from two offsets, reads -23.8 ps at 0.4 V at typ and a charge gain of 312 to
323 uA at slow. The two benches disagree at 0.4 V, and the cause is not found yet. The next step is to run
the model's pump deck with the up gate nodes and the dump node saved, at typ and 0.4 V.

The cause was the start state of the pump's AC-coupled up gates, not the method: the operating point of the
pump deck put the proportional pair in its inverted state, with the whole up current flowing into vc
(`cp-up-gate-state.md`). The pump deck and the phase-path deck now start both pairs idle through `.ic`.
The model bench then read, at 0.4, 0.9 and 1.4 V, proportional gains of 243, 248 and 223 uA up against
224, 224 and 214 uA down at typ, 200 to 206 uA up against 194 to 198 uA down at slow, and 259 to 299 uA up
against 238 to 253 uA down at fast (`signoff sim` of the model bench at each corner, 2026-12-21,
schematic, outside CI).
