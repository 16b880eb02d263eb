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

Fix in the benches: the whole-deck runs of `benches/lock.py` whose pump is enabled now start the PFD idle
through `.ic` on its flops (`Bench.pfd_idle`: xu, xd, qbu and qbd at vddl, rst at 0), and leave out the
early reference pulse (`reference(..., reset_pulse=False)`). A rerun of the 6 ns deck at typ with these
`.ic` terms started with up and dn low and the up steering idle, and with the pulse still in, the pulse
set up until the first fb edge and lifted vc by about 130 mV, which is why it is left out there.

Two places keep the old start:

- The warm-up, whose pump is disabled, has no `.ic` on the PFD. With it, its operating point at typ failed
  every solver retry in the clean-clone CI run, while the same deck without it converged.
- The settling run keeps the early reference pulse and has no `.ic` on the PFD. Its bench-aid fb starts
  high, so the dn flop is set from the operating point whatever the `.ic` says. With the `.ic` and no
  pulse, dn stayed on for 1.3 ns, vc fell by 115 mV, and the run at typ overshot to -150 ps and ended at
  -50.3 ps, outside the lock rule (`build/me/locktyp`, outside CI). With the pulse, dn is cleared after
  about 0.4 ns, as with the first PFD.

Not fixed in the IP: a PFD whose flops power up set, while the pump is enabled, still puts the up
coupling gate above its rating and inverts the up steering for a few nanoseconds. The logic enables the
pump when it releases the preset, after the band search and the calibration (`rtl/seq.sv`), so by then
reference and fb have clocked the PFD for microseconds, but no bench covers a power-up with up held
high. It stands in `signoff/pending` as case-cp-up-held-at-start.

The pump's up gates are now DC coupled, so a PFD that powers up set only holds the up current on until
the first fb edge. The pump bench's held case and the rail stress deck now cover it.
