# PFD start state in the whole deck

With the transistor PFD and the steered pump in place, the lock bench's started-in-lock runs at typ no
longer started in lock. The early run began at +332 ps instead of +40 ps and drifted to +523 ps, and
lock_cycles read 0. In the warm-up, whose pump is disabled, vc held its preset value, but in the early
run vc fell from 1.040 to 0.915 V in the first 1.5 ns, before any fb edge.

A 6 ns run of the whole deck at typ with the PFD's and pump's inner nodes saved showed the cause:

- The operating point leaves both dynamic flops of the PFD near mid-supply (qbu and qbd at 0.59 V), so
  up and dn both come out high.
- The bench's early reference pulse, which reset the kit flip-flops of the first PFD, then resets the up
  flop only. dn stays high until the first fb edge (1.6 ns) and pulls vc down by about 130 mV.
- The up steering gates are AC-coupled, so their restore latch takes whatever state the operating point
  gives it. With up high at the operating point the latch starts idle, and the falling up edge then drives
  the on gate 0.9 V above vdd (2.7 V) and holds the pump's up current off for several nanoseconds while
  the gate leaks back.

Fix in the benches: the whole-deck runs with the pump enabled start the PFD idle through `.ic` on its
flops (xu, xd, qbu and qbd at vddl), and the early reference pulse is gone. A rerun of the 6 ns deck at
typ with these `.ic` terms started with up and dn low and the up steering idle.

The warm-up and the settling run first kept the old start, because the warm-up's operating point failed
every retry with the `.ic` while its pump was disabled, and the settling run's bench-aid fb started high.
Both now start from the same terms as every deck with the pump enabled (`Bench.start_state` in
`benches/loop_decks.py`, `lock-settling-start.md`): the warm-up is the ten-cycle runs' own deck, and
the aid's fb starts low.

Not fixed in the IP: a PFD whose flops power up set, while the pump is enabled, still puts the up
coupling gate above its rating and inverts the up steering for a few nanoseconds. The logic enables the
pump when it releases the preset, after the band search and the calibration (`rtl/seq.sv`), so by then
reference and fb have clocked the PFD for microseconds, but no bench covers a power-up with up held
high. It stands in `signoff/pending` as case-cp-up-held-at-start.

The pump's up gates are now DC coupled, so a PFD that powers up set only holds the up current on until
the first fb edge. The pump bench's held case and the rail stress deck now cover it.
