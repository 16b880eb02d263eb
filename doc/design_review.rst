Design review
=============

The plan was reviewed before design work began, and a second reading of the plan added the pump case
C1. Each row gives the failing case, its severity, what we changed and the test or run that covers it.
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
     - Sized to the closed-loop -3 dB bandwidth with both pumps' charge in C1. I_p 150 uA, I_i 15 uA,
       R 10 kohm (rppd), C1 35 pF, C2 0.5 pF (``spice/cp.sp``, ``spice/lf.sp``). No per-band pump code.
     - Lock bench settling run at typ, slow and fast (locks, settles to -14 to -20 ps). The model's
       bandwidth and peaking rows and the closed-form unit test come with the model, which is not built
       yet.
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
       whole transistor settling run once at typ (93 minutes for 160 ns), which had not settled when it
       ended. The phase-step comparison (model_agreement) comes with the model.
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
