Design review
=============

The plan was reviewed before design work began, and a second reading of the plan added the pump case
C1. The first loop was reviewed in turn (R9 to R15), and only R9, R12 and R15 are fixed so far. Row L1
comes from the whole transistor settling run of the repaired loop. Each row gives the failing case, its severity, what we changed and the test or run that covers it.
Where the covering test belongs to a part that is not built yet, the row says so and the part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Loop sized by crossover with the proportional charge left out of C1: zero at 2 MHz, 5.6 to
       10.3 MHz of bandwidth and 2.1 to 3.0 dB of peaking.
     - high
     - Sized to the closed-loop -3 dB bandwidth with both pumps' charge in C1. No per-band pump code.
       The first values (I_p 150 uA, I_i 15 uA, R 10 kohm, C1 35 pF) left the VCO's control port out
       and were replaced under R9.
     - Lock bench settling run at typ, slow and fast. The model's bandwidth and peaking rows and the
       closed-form unit test come with the model, which is not built yet.
   * - R2
     - Band search leaves the target outside the varactor's reach (bands 180 MHz apart, 1.6 steps of
       reach, count resolution 62.5 MHz), so vc rails and the loop never locks.
     - high
     - Tank of at least 15 % in 16 bands of about 150 MHz, varactor reach of at least 2.5 band steps
       over 0.4 to 1.4 V (``spice/vco_core.sp``). Counter window of 512 reference cycles.
     - Lock bench band search and VCO fit at every corner (bands 7, 3 and 12 reach 16 GHz near vc
       0.9 V) and ``make tuning`` at typ. The vco bench's overlap row and the logic bench's band-edge
       cases are not built yet.
   * - R3
     - Loss of the reference freezes the logic with lock asserted.
     - high
     - Reference monitor in the counter, clocked by fb, drops refok after 16 fb cycles without a
       reference edge (``spice/counter.sp``).
     - Counter bench ``benches/counter_typ.sp`` (refok falls and returns). The logic case with the
       reference removed and restored comes with the logic.
   * - R4
     - Level shifters in the per-cycle PFD to pump path give a dead zone and twice the shifter skew as
       static phase error.
     - high
     - Pumps steered by thin-oxide pairs straight from the PFD at 1.2 V, up current through a mirror,
       replica bias; only icp and en are level-shifted (``spice/cp.sp``).
     - ``benches/pump_typ.sp`` (static phase error at typ over the window). The pump bench over
       corners is not built yet.
   * - R5
     - Dynamic upper counter bits leak at 125 C, and a window launched in the logic clock domain is
       511 or 513 cycles long.
     - high
     - First three stages TSPC, upper stages static; window counted in the reference domain from a
       synchronised start; fb gated by a latch transparent while fb is low (``spice/counter.sp``).
     - ``benches/counter_typ.sp`` at typ and at slow (read-out held 2 us). Lock accepting 511 and 513
       comes with the logic.
   * - R6
     - The first TSPC stage sees 4.1 GHz against an FO4 of 90 to 105 ps at slow.
     - medium
     - First TSPC stage and the CML-to-CMOS converter sized to toggle at 5.1 GHz or more at slow,
       1.14 V, 125 C and -40 C (``spice/tspc_div8.sp``, ``spice/cml2cmos.sp``).
     - ``benches/tspc_toggle.sp`` at slow, 125 C and -40 C, toggle limit printed.
   * - R7
     - The whole transistor loop cannot settle within 30 minutes a corner.
     - medium
     - The lock bench settles the loop with a behavioural oscillator and dividers fitted at the corner,
       then runs ten reference cycles on the whole transistor deck started in lock. The whole
       transistor settling run is ``make lock-whole``, run by hand and recorded in the README.
     - Rows lock_typ, lock_corners and lock_cycles, met at every corner. ``make lock-whole`` ran the
       whole transistor settling run at typ: the first cut (160 ns) had not settled, and the repaired loop
       (250 ns, 140 minutes) locked by the bench's rule, recorded in the README. The phase-step comparison
       (model_agreement) comes with the model.
   * - R8
     - VCO pair above BVCEO at the weakest base-bias code at fast, 125 C, 1.89 V.
     - medium
     - Base-bias DAC floor of 1.05 V (vbase = 1.05 + 0.03 vb) in ``spice/bias.sp``.
     - The stress bench, which sweeps every base-bias code and the enable sequence, is not built yet.
   * - C1
     - At fast, 125 C and 1.89 V, acquisition from a 1.5 ns phase error drives vc to about 1.75 V,
       and the thin-oxide down switch on vc then sees about 1.75 V gate to drain. A stress run of the
       locked loop alone never shows it.
     - high
     - Thick-oxide cascodes between the thin-oxide steering pairs and vc and vi (``spice/cp.sp``).
     - ``benches/cp_stress.sp`` with vc and vi at both rails at fast and 125 C, row cp_rail_stress of
       the project's own configuration (1.32 V). The uncascoded pump of the plan was not simulated. The
       stress bench's acquisition run is not built yet.
   * - R9
     - The varactor gates sit behind 20 kohm, so the control port loads vc with 2.93 pF behind a
       5.8 MHz pole. The closed-form loop then has 29 to 39 degrees of phase margin, and the whole
       transistor run rang to -84 ps while the settling run, whose oscillator read vc with no load,
       settled cleanly.
     - high
     - Gate isolation cut to 1 kohm (500 ohm for the low slice, which feeds both sides), so the port
       reads 3.02 pF behind 482 ohm with its pole at 110 MHz (``spice/vco_core.sp``). Loop re-sized with
       the port counted in C2: I_p 200 uA, I_i 20 uA, R 6 kohm, C1 80 pF, C2 0.5 pF (``spice/bias.sp``,
       ``spice/cp.sp``, ``spice/lf.sp``). The settling run's oscillator presents the port as fitted at the
       corner and takes its frequency from the gate node (``benches/behav/vco_divider.sp``).
     - ``benches/vco_port.sp`` at typ. The lock bench fits the port by an AC run at every corner and
       prints it. ``make lock-whole`` at typ, recorded in the README. The VCO bench's own port rows and the
       model's bandwidth and peaking rows are not built yet.
   * - R10
     - K_v falls to 190 to 220 MHz/V at the ends of the window in band 7 at typ, a 4.1 to 1 spread.
     - high
     - Not fixed yet. Staggered varactor slices are planned.
     - The VCO bench's K_v span row is not built yet.
   * - R11
     - At slow the pump's null offset reaches +87 ps at vc 1.4 V, and the PFD's pulses are 450 to 640 ps
       wide.
     - high
     - Not fixed yet. The re-sized pump (200 uA) leaves less headroom than the first one, and
       ``benches/pump_typ.sp`` at typ now reads +27.2 ps at 1.4 V.
     - The pump bench over corners with mismatch is not built yet.
   * - R12
     - The settling run's residual was printed as if it were static phase error.
     - medium
     - The lock bench prints it as ``settling_residual_ps``. Static phase error comes only from the pump
       bench.
     - Lock bench output and the README table.
   * - R13
     - A 2 to 1 K_v span in every band is impossible, because K_v grows as f cubed over the bank.
     - high
     - The span, bandwidth and peaking are judged over the locking range, as the copied limits now say.
     - The VCO bench's span row and the model rows are not built yet.
   * - R14
     - An up mirror without keep-alive can't pass 100 to 150 ps pulses, and the keep-alive current reaches
       vc the whole cycle.
     - high
     - Not fixed yet. The pump still has a mirrored up current with a keep-alive.
     - The pump bench's spur at slow is not built yet.
   * - R15
     - 2 kohm of gate isolation puts the gate pole at 8.3 times the bandwidth at slow.
     - medium
     - 1 kohm nominal, as for R9.
     - The lock bench prints the port's pole at every corner. The model's peaking at slow is not built
       yet.
   * - L1
     - The TSPC divider's fb edge takes 151 ps from 10 to 90 % at the PFD. The whole transistor run at typ
       settles 27 ps below the settling run, whose bench aid gives a 29 ps edge, and the pump bench with
       a matching fb ramp moves the null at vc 0.9 V from -2.4 to -40.9 ps, and to -60.5 ps at 0.4 V.
     - high
     - Not fixed yet. A kit buffer on fb sized for an edge near the reference's, and the divider's
       measured edge in the pump bench and the bench aid.
     - ``make lock-whole`` at typ and ``benches/pump_typ.sp`` with 190 ps fb ramps
       (``doc/notes/pfd-fb-edge.md``). The pump bench over corners is not built yet.
