Design review
=============

The plan was reviewed before design work began, and a second reading of the plan added the pump case
C1. The first loop was reviewed in turn (R9 to R15). Row L1 comes from the whole transistor settling run of
the repaired loop, and rows Q1, Q2, P1, P2, S1 and N1 from the benches of every block that followed. A
review of the logic, model and corners gave R16 to R28, a review of the repairs and the drawn core gave
R29 to R43, and a review of the drawn core in the loop, the flow and the CI gave R44 to R60, which follow
at the end. Each row gives the
failing case, its severity, what we changed and the test or run that covers it. Figures are from the
schematic unless a row names the model. Where a row is still missed, it stands in ``signoff/pending`` with its best figure.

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
       The first values left the VCO's control port out and were replaced under R9. Near lock the
       pumps' charge per cycle is about 2.5 times as steep as their nominal currents, so R and C1 are
       now sized for that gain: R 3.6 kohm, C1 120 pF (``doc/notes/model-small-signal-gain.md``).
     - ``tests/test_loop.py``: the closed form reproduces the review's figures (3.5 and 7.1 MHz,
       1.03 dB; 5.6 and 10.3 MHz, 2.1 and 3.0 dB), and the edge-by-edge model's step response follows it
       within 1 %, failing for a pump 1.5 or 0.5 times off or swapped. Model rows bandwidth and peaking
       at every corner, with the pump gains read at +-20 ps near lock: 4.89 to 6.60, 5.15 to 6.69 and
       3.59 to 6.50 MHz, and at most 0.85, 0.71 and 1.23 dB at typ, slow and fast (``signoff sim`` of
       the model bench on 069c1a4, schematic, closed form).
   * - R2
     - Band search leaves the target outside the varactor's reach (bands 180 MHz apart, 1.6 steps of
       reach, count resolution 62.5 MHz), so vc rails and the loop never locks.
     - high
     - Tank of at least 15 % in 16 bands, varactor reach of at least 2.5 band steps over 0.4 to 1.4 V.
       Counter window of 512 reference cycles. The band search counts both bracketing bands, keeps the
       nearer and re-checks after calibration (``rtl/band_search.sv``).
     - ``vcogain`` row vco_reach (3.19 to 3.30 band steps) and ``vco`` row vco_overlap (232 to 370 MHz)
       at every corner. Logic bench cases with the reference at 487.5 and 512.5 MHz and with targets at
       band edges.
   * - R3
     - Loss of the reference freezes the logic with lock asserted.
     - high
     - Reference monitor in the counter drops refok after 16 fb cycles without a reference edge. In the
       logic a flag set without a clock forces the preset, disables the pump and drops lock, and the
       sequence restarts at the band search when the reference returns.
     - ``benches/counter_typ.sp`` (refok falls and returns). Logic bench case
       reference_removed_and_restored.
   * - R4
     - Level shifters in the per-cycle PFD to pump path give a dead zone and twice the shifter skew as
       static phase error.
     - high
     - The per-cycle path stays at 1.2 V up to the pump's drive stages, current-mode pairs whose tails and
       loads sit on vdd (R16). Only icp and en are level-shifted (``spice/cp.sp``).
     - ``pump`` bench at slow: the charge per cycle rises linearly through zero error (-4.9, +2.9 and
       +10.9 fC at -22.6, +2.4 and +27.4 ps), so there is no dead zone.
   * - R5
     - Dynamic upper counter bits leak at 125 C, and a window launched in the logic clock domain is
       511 or 513 cycles long.
     - high
     - First three stages TSPC, upper stages static; window counted in the reference domain from a
       synchronised start. Lock accepts a count within one of 512 and takes phase from the PFD's flag.
     - ``benches/counter_typ.sp`` at typ and slow. Logic bench case counts_511_and_513, which the planted
       fault ``tests/faults/logic_lock_tolerance.patch`` breaks. The window's leakage at fast and 125 C
       is row R21.
   * - R6
     - The first TSPC stage sees 4.1 GHz against an FO4 of 90 to 105 ps at slow.
     - medium
     - First TSPC stage and the CML-to-CMOS converter sized to toggle at 5.1 GHz or more at slow.
     - ``benches/tspc_toggle.sp``: 5.3 GHz at slow at 125 C and at -40 C, 7 GHz or more at fast, 125 C
       and 1.71/1.14 V and with the passives at wcs and bcs.
   * - R7
     - The whole transistor loop cannot settle within 30 minutes a corner.
     - medium
     - The lock bench settles the loop with a behavioural oscillator and dividers fitted at the corner,
       then runs ten reference cycles on transistors started in lock: every block of the IP but the
       counter, which the loop does not pass through and which takes about a third of the whole deck's
       time, replaced by the load of its inputs (``loop_decks.loop_top``; at typ the runs read the same
       to the printed digit as the whole deck, doc/notes/lock-ten-cycles-counter.md). The power row
       takes a whole-deck run at typ. The settling runs are also phase steps, which the loop model,
       fitted at the same corner, must follow.
     - Rows lock_typ, lock_corners and lock_cycles at every corner, and row model_agreement, judged as
       R18 and R19 describe. ``make lock-whole`` at typ, recorded in the README.
   * - R8
     - VCO pair above BVCEO at the weakest base-bias code at fast, 125 C, 1.89 V.
     - medium
     - Base-bias DAC floor of 1.05 V, and a base hold that keeps vbase at vdd while en is low or the
       bias is starting (``spice/bias.sp``), so the tail current never arrives before vbase.
     - ``stress`` bench at fast and 125 C: the vb 0 to 15 sweep gives a worst cycle-mean V_CE of
       1.499 V, and the enable and supply-ramp runs give 1.36 V (1.89 V before the base hold).
   * - C1
     - At fast, 125 C and 1.89 V, acquisition from a 1.5 ns phase error drives vc to about 1.75 V,
       and the thin-oxide down switch on vc then sees about 1.75 V gate to drain.
     - high
     - Thick-oxide cascodes between the thin-oxide steering pairs and vc and vi (``spice/cp.sp``).
     - ``benches/cp_stress.sp`` (row cp_rail_stress) and the ``stress`` bench's six pump runs from large
       phase errors with vc and vi free and at both rails (row stress_lv_mos), at fast and 125 C.
   * - R9
     - The varactor gates sit behind 20 kohm, so the control port loads vc with 2.93 pF behind a
       5.8 MHz pole, and the settling run's oscillator read vc with no load.
     - high
     - Gate isolation cut to about 500 ohm (two 1 kohm rppd to one gate node). The port reads 3.00 pF
       behind 491 ohm at typ. The loop is sized with the port counted in C2: I_p 200 uA, I_i 20 uA,
       R 6 kohm, C1 80 pF, C2 0.5 pF. The settling run's oscillator presents the fitted port and takes
       its frequency from the gate node, and the loop model holds the same port.
     - ``vcogain`` row vco_port_pole at every corner (105, 89 and 124 MHz). The lock bench fits the port
       at every corner. Model rows bandwidth (3.50 to 6.22 MHz over the three corners) and peaking
       (at most 1.31 dB, at fast) in the clean-clone run of 740d026, with the pump gains of that time
       read at +-150 ps. The filter is now sized for the gains near lock (R1).
   * - R10
     - K_v falls to 190 to 220 MHz/V at the ends of the window in band 7 at typ, a 4.1 to 1 spread.
     - high
     - Five thin-oxide pMOS slices a side, their wells AC-coupled to the collectors and biased from a
       ladder at vdd, 0.842, 0.77, 0.658 and 0.5 vdd, so their steps are staggered over the window. The
       upper wells are clamped about 1.1 V above vctrl (``spice/vco_core.sp``).
     - ``vcogain`` row vco_kv_span at every corner: 461 to 657 MHz/V (1.43) at typ, 471 to 733 (1.56) at
       slow, 376 to 572 (1.52) at fast.
   * - R11
     - At slow the pump's null offset reached +87 ps at vc 1.4 V, and the PFD's pulses were 450 to
       640 ps wide.
     - high
     - A transistor PFD of two dynamic flops with one reset (``spice/pfd.sp``), and a pump whose up and
       down currents are both switched at the output, with a replica amplifier that trims the up source
       until the dump node sits at vc (``spice/cp.sp``).
     - ``pump`` row pulse_width at slow. Rows static_phase and static_phase_mismatch, met since the
       drive of R16 and R17.
   * - R12
     - The settling run's residual was printed as if it were static phase error.
     - medium
     - The lock bench prints it as ``settling_residual_ps``. Static phase error comes only from the pump
       bench.
     - Lock bench output and the README table.
   * - R13
     - A 2 to 1 K_v span in every band is impossible, because K_v grows as f cubed over the bank.
     - high
     - The span, bandwidth and peaking are judged over the locking range: every band and vc of the window
       whose frequency lies in 15.6 to 16.4 GHz at the corner.
     - ``benches/vco.py`` (locking_bands, gain_steps, with unit tests) for the ``vcogain`` span row, and the
       model bench's bandwidth and peaking over the same points.
   * - R14
     - An up mirror without keep-alive can't pass 100 to 150 ps pulses, and the keep-alive current reached
       vc the whole cycle.
     - high
     - No mirror and no keep-alive: an AC-coupled thin-oxide pMOS pair steers the up source between vc and
       the dump node, as the nMOS pair does for the down source.
     - ``pump`` row ref_spur at slow: -59.1 dBc, with K_v 663 MHz/V measured on the VCO's netlist and a
       ripple fundamental of 1.67 mV.
   * - R15
     - 2 kohm of gate isolation puts the gate pole at 8.3 times the bandwidth at slow.
     - medium
     - About 500 ohm to the shared gate node, as for R9.
     - ``vcogain`` row vco_port_pole at slow (89 MHz, ten times 8 MHz is 80 MHz). Model bench at slow in
       the run of 740d026: widest bandwidth 5.86 MHz, 15 times below the pole, and 0.94 dB of peaking.
   * - L1
     - The TSPC divider's fb edge took 151 ps from 10 to 90 % at the PFD, and the whole transistor run at
       typ settled 27 ps below the settling run, whose bench aid gave a 29 ps edge.
     - high
     - A kit sg13g2_buf_4 drives fb (``spice/pll.sp``): 62, 84 and 46 ps at typ, slow and fast. The
       bench aid and the pump bench take the edge measured at the corner (R26).
     - ``pump`` bench at every corner, and the lock bench's settling runs.
   * - Q1
     - With 20 mismatch samples at slow, the lane buffers' HBT pairs had 9 to 16 mV of offset, which
       divq's slow edges turned into duty cycles of 46.6 to 53.4 %.
     - high
     - Four HBT units a side in both lane buffer stages, and the divq latches at 1.6 mA into 212 ohm
       for steeper edges.
     - ``quad`` rows duty_low and duty_high at slow, 20 samples: 48.715 to 51.285 % after the repair of
       R25 (quad branch, ``signoff sim`` with two workers, schematic).
   * - Q2
     - With 20 mismatch samples at slow, the quadrature error reaches 3.07 deg. divq's clock pairs get
       0.12 V a side from the collectors, so their offsets move I against Q by up to 2.04 deg, and the
       lane buffers' delay mismatch adds up to 1.8 deg.
     - high
     - Repaired in part under R25.
     - ``quad`` row quad_error: 0.133 to 1.775 deg over 20 samples at slow, met in the clean-clone CI run of
       2657ea6 (2.316 deg in the CI run of df9245f, before the bias and tail-filter changes of that run).
   * - Q3
     - quad_error met on one draw only: a second draw read 2.996 deg.
     - high
     - One-stage AC-coupled lane buffers; doubled clock-buffer tail.
     - ``quad``, ``quad2`` at slow: 1.715, 1.951 deg.
   * - P1
     - With vi held at 0 V and dn on for most of the cycle at fast and 125 C, the integral pump's
       thin-oxide up switch sees 1.93 V from gate to drain. Its AC-coupled gate is restored to the up
       source, near vdd, while its drain follows vi.
     - high
     - The AC-coupled gate is gone (R16). Every up gate is a resistor load of the up drive stage and
       rests about 0.1 V above the switch's own source.
     - ``stress`` row stress_lv_mos at fast and 125 C: 1.521 V, worst now in the VCO, and 1.513 to
       1.517 V in the pump runs (pump branch, schematic, the stress bench's 28 runs).
   * - P2
     - The pump's AC-coupled up gates have a third steady state: output-side gate low, dump-side gate
       high. Nothing holds the low gate but its charge, so the operating point can land there, and then
       the whole proportional up current flows into vc between pulses. The model's pump deck did at typ
       and 0.4 V and read 548 fC a cycle at zero error, which scattered the model's pump gains. The
       lock bench's early and late runs did at fast, where vc ran to the rail within 10 ns, and
       lock_cycles passed there only on the count and the difference of the two runs.
     - high
     - The model's pump and phase-path decks start both up pairs idle through ``.ic``; the model's gains
       then follow vc and corner smoothly (``doc/notes/cp-up-gate-state.md``). The same start in the
       lock bench's whole-deck runs moved the slow runs' start by about 500 ps and failed lock_cycles
       there, so it was taken back. The circuit is not fixed: a
       pull-up on the output gates leaves the state within 170 ns at typ, but it costs the integral pair
       half its up gain unless its coupling grows, and then the pump deck's operating point failed at
       fast and 0.4 V. Three attempts in the note.
     - Removed with the AC-coupled gates (R16). ``pump`` row pump_quiet_current, and the ten-cycle
       runs' first-error and vi checks of R19 at every corner.
   * - S1
     - The transistor PFD comes out of the operating point with both flops near mid-supply. In the whole
       deck the first reference edge reset only the up flop, dn pulled vc down by 130 mV, and the
       AC-coupled up gates started inverted, with 2.7 V on a thin gate. The started-in-lock runs then
       started 330 ps off and lock_cycles failed at typ.
     - high
     - The whole-deck runs with the pump enabled start the PFD idle through ``.ic`` on its flops and leave
       out the early reference pulse. The settling run, whose bench-aid fb starts high, keeps the pulse
       (``doc/notes/pfd-start-state.md``). A power-up of the IP with up held high is not covered.
     - Lock bench at every corner, where each ten-cycle run's first error must lie within 20 ps of its
       aim (R19, R20). A power-up with up held high is a case of the ``pump`` bench (R16).
   * - N1
     - The bias core's noise sets the free-running VCO's phase noise at 1 MHz (12 to 17 dB above the
       tank's own), and most of the pumps' in-band noise through iref, so the predictor's vb and it
       coefficients come out positive and the calibration stops at its first code.
     - medium
     - Not fixed. A low-pass on the tail and pump reference lines and larger core amplifier loads are
       proposed in ``doc/notes/noise-bias-pushing.md``.
     - ``model/noise.py`` estimate at typ, slow and fast (0.246 to 0.263 ps outside CI), ``make fit``
       (rms error 0.53 dB). The bias share is now the row ``jitter_bias`` (R35), in ``signoff/pending``.
   * - R16
     - The pump's AC-coupled up gates hold their state on charge. An enable edge with the PFD idle left
       160 uA flowing into vc for about 200 ns, and the same state started the fast ten-cycle runs with
       vc running to the rail.
     - high
     - Both pumps' switches are driven by DC-coupled current-mode stages, a thin nMOS pair with 40 um
       thick cascodes and 1 kohm rppd loads for up and the same stage turned over for down, so every
       switch gate is a resistor load and follows the PFD at every instant. The coupling capacitors and
       the restore pair are gone. The down stage has no cascodes, because none of its nodes rises above
       about 1.3 V. The drive adds 1.94 mA on vdd at typ (``doc/notes/cp-drive.md``).
     - ``pump`` row pump_quiet_current at every corner: an enable edge with the PFD idle, a supply ramp
       and up held from power-up and then released, each with no start state given to the pump. It read
       9.1, 6.8 and 3.3 nA at typ, slow and fast (pump branch, schematic). Row stress_lv_mos.
   * - R17
     - The static phase error moved by 48 ps over the window at slow. The up switch nodes idled at vc,
       the PFD's up outputs carried the coupling capacitors, and ref and fb reached the PFD through
       different drivers and loads.
     - high
     - The up cascode takes its gate from a replica. Dummy gates put the same load on all four PFD
       outputs. ref and fb reach the PFD through two equal sg13g2_buf_2 cells, and the logic divider and
       the counter get buffers of their own (``spice/pll.sp``).
     - ``pump`` row static_phase, with the ref and fb edges made in the bench by refbuf and by div2,
       cml2cmos, tspc_div8 and the fb buffer at the corner: 10.5, 7.5 and 14.1 ps at typ, slow and fast
       (pump branch, schematic). ``pumpmm`` row static_phase_mismatch at slow: 3.32 to 15.49 ps over
       20 samples (``signoff sim`` on main after the pump merge, schematic).
   * - R18
     - model_agreement was judged over 11 reference cycles of the early-minus-late difference, so a model
       with no loop scored 18.9 %. The settling run overshot 40 % against the model's 1 dB of peaking,
       because its deck gave no start state to the PFD or the pump's dump node.
     - high
     - The lock bench compares the model with two settling runs, a phase step from the lock voltage and
       a frequency and phase step from vpre, over their whole length (at least 150 reference cycles, the
       run from vpre 500), as the largest difference over the step. Every deck with the pump enabled
       starts the PFD idle and the dump node at vc (``doc/notes/lock-settling-start.md``). The lock and
       model benches were split into ``benches/loop_decks.py``, ``lock.py``, ``model_compare.py`` and
       ``model_bench.py``. The model of the settling runs takes its gains, pulse, skew and the charge
       beyond rectangular pulses from a charge table made on their own deck (13 errors from -150 to
       +150 ps), and its reference edges move as the run's own did. The pump deck's leak of -3.1 to
       -5.3 uA had been the bend of the charge per cycle near zero error, not a current
       (``doc/notes/model-zero-error-charge.md``).
     - Row model_agreement at every corner: 4.7, 5.4 and 4.0 % at typ, slow and fast (``signoff sim``
       of the lock bench on 4b86981, schematic and model), the same in the CI run of 0a23960, and 3.5,
       8.0 and 5.1 % with the re-sized filter in the CI run of c3df98b. ``tests/test_loop_fit.py``:
       pumps and charges at 0.5 and 2 times miss by 41 to 57 % against recorded typ runs.
   * - R19
     - lock_cycles counted VCO edges per fb period and compared the two runs, so a stuck pump and the
       start offset cancelled, and the fast runs passed with vc at the rail.
     - high
     - Each ten-cycle run must give 320 plus or minus 1 tank edges in ten reference periods, a first
       error within 20 ps of its aim, and vi moving with the sign of its own error
       (``model/measure.py``, ``ten_cycles``).
     - Row lock_cycles at every corner: met at typ and fast in the CI run of
       c92d1e0; at slow both runs started 26 ps late, because the deck that times the reference buffer
       still loaded ref with the PFD and dividers. With that deck mended, ``signoff sim`` of the lock
       bench at slow on 6fafcaf met it (+39.8 and -39.9 ps, 320 tank edges each). ``tests/test_measure.py`` with synthetic edge lists
       (``tests/cases/lock_edges.py``): a stuck pump, a short and a garbled run fail.
   * - R20
     - The warm-up that placed the reference was another deck, so the runs started 289 ps off at typ.
     - medium
     - The warm-up is the ten-cycle runs' own deck with the same start state, paused by ``stop when``
       after its first fb edge.
     - The first-error check of R19.
   * - R21
     - At fast, 125 C and 1.14 V a window stage whose clock rests high leaks its floating node and
       flips. Stage 9 rests for about 256 reference cycles, so the window closed after 103 to 106 cycles.
     - critical
     - Window stages w5 to w9, whose clocks rest for 54 ns or more, are static toggle flip-flops
       (``spice/counter.sp``). The logic times every window against the logic clock and counts again
       after a window whose done comes early, late or never. After three such windows it raises a count
       fault and holds the preset in a fault state that the WINDOW and STATUS registers report.
     - ``counter`` rows counter_window_fast_hot, counter_count_fast_hot (fast, 125 C, 1.71/1.14 V),
       counter_window_slow_cold and counter_count_slow_cold (slow, -40 C,
       1.89/1.26 V): 512 cycles and a count of 512 at both (counter branch, schematic). Logic bench cases
       short_window_retried, short_windows_stop_the_search, done_never_comes_in_the_search and
       done_lost_in_lock.
   * - R22
     - The reset PN_TARGET (-106 dBc/Hz) lay beyond the best fitted point (-93 dBc/Hz), so every cold
       start swept all 16 codes and raised cal_fail. The predictor's table came from the VCO before the
       varactor change.
     - high
     - ``make fit`` was run on the present VCO (40 points over typ, slow and fast, 32 frozen points a
       cycle), with an rms error of 3.85 dB. The generator writes the reset target into
       ``rtl/pn_coef_pkg.sv``: the worst corner's lowest prediction (fast, -97.01 dBc/Hz) plus twice the
       rms error, -89.30 dBc/Hz (``doc/blocks/noise.md``).
     - Logic bench cases default_start_meets_reset_target (cal_fail 0 against each corner's table) and
       target_beyond_reach_raises_cal_fail (10 dB beyond the best prediction). ``tests/test_fit.py``:
       the generator reproduces the committed package from the committed table.
   * - R23
     - The tail mirror's gate came from the bias block with no filter, and the bias and DACs gave 182 fs
       of jitter against a 60 fs line.
     - high
     - The x48 tail mirror's gate sits behind 50 kohm and 12 pF (a pole near 260 kHz). One base-bias code
       step settles within 1.8 mV by 0.5 us at every corner. The tail noise fell from 2.8 to about
       1 nA/rtHz at 1 MHz at typ. The bias share is not met: with the larger swing of R28 the pushing
       from vbase grows to -640 MHz/V at the top codes, and the new varactor-well reference of R27
       carries the bandgap core's flicker, so bias and DACs now give 463, 655 and 619 fs at typ, slow and
       fast (``doc/notes/noise-bias-pushing.md``). A trial that put the DACs and mirrors on a copy of
       the core's gate line behind 50 kohm and 40 pF cut vbase's noise at 1 MHz from 0.537 to
       0.131 uV/rtHz at typ, but vbase took 5.39 us to settle at slow and 125 C against the 3 us
       start-up step, and the trial was taken back (``doc/notes/bias-gate-filter.md``).
     - ``benches/noise_plots.py --run`` by hand at each corner (model, an estimate from the ISF and
       ``.noise``), the model bench's jitter row and its row ``jitter_bias`` (at most 60 fs), which stands
       in ``signoff/pending`` after three attempts (``doc/notes/bias-noise-share.md``).
   * - R24
     - The frozen points sat at (n + 0.5)/8 of a cycle, none near the zero crossings, where the ISF
       is largest.
     - medium
     - ``model/noise.py`` takes ``.noise`` at 32 points a cycle, the zero crossings among them.
     - ``tests/test_noise.py``. The model bench's jitter row and ``make fit``.
   * - R25
     - divq's clock gates swing about 0.12 V a side, so one sigma of a clock device's threshold moves I
       against Q by 0.33 deg, and the lane buffers add 0.8 to 1.0 deg a sigma. Four of 20 samples at slow
       exceed 2 deg.
     - high
     - A CML clock buffer shared by master and slave (two npn13G2 units a side, 290 ohm loads) drives
       divq's clock pairs, now 12/0.15 um, through 150 fF. The gates swing 0.23 V a side at slow and
       0.29 V at typ, and their slope rose from 23 to 49 mV/ps. 0.35 V a side would need about 5 mA in
       the buffer, beyond the power budget. The lane buffers were resized (first stage 1.6 mA into
       130 ohm, output stage 2.5 mA into 144 ohm). divq and the lane buffers draw 15.65 mA at typ
       against 14.61 mA. What is left of the error is spread over the clock pairs, the latch HBTs and
       the lane buffers' junction capacitances, about 0.97 deg a sigma; four attempts are recorded in
       ``doc/notes/divq-quadrature-mismatch.md``.
     - ``quad`` rows at slow, 20 samples: quad_error 0.0014 to 2.67 deg, one sample over 2 deg, in
       ``signoff/pending``; duty_low and duty_high 48.715 to 51.285 % (quad branch, ``signoff sim``
       with two workers, schematic).
   * - R26
     - Lock was accepted within 50 ps while the residuals reached -42.8 ps, the bench aid's fb edge was
       62 ps at every corner, and the settling run started at the lock voltage.
     - medium
     - The bench aid takes the fb edge that the warm-up measures on the whole deck at the corner
       (39.5, 54.4 and 29.6 ps at typ, slow and fast in the CI run of c92d1e0, with fb driving the two
       clock buffers of ``pll``). The lock decision holds the
       last 16 cycles of the run from vpre within 30 ps. The pump bench makes its ref and fb edges with
       the real buffer and divider chain (R17).
     - Rows lock_typ and lock_corners: residuals 5.49, 16.61 and 3.02 ps at typ,
       slow and fast after 500 cycles from vpre (CI run of c92d1e0, schematic and bench aid).
   * - R27
     - The varactor wells hung from a ladder on vdd, so the VCO moved with vdd at -464 MHz/V at typ,
       0.85 of K_v.
     - medium
     - Slices 2 to 5 hang from vwell, a 1.65 V reference of the bias block. Slice 1's well stays on vdd,
       because a slice that steps at the top of the window needs its well near 1.8 V, which no reference
       reaches at 1.71 V. With it on vwell the K_v span reached 2.51. Three attempts are recorded in
       ``doc/notes/vco-well-reference-top.md``.
     - ``vcogain`` row vco_pushing (own row, at most a tenth of K_v): 0.145 of K_v at typ, 0.283 at slow
       and 0.039 at fast (``vcogain`` by hand, schematic). Met at fast only, so it stands in
       ``signoff/pending``.
   * - R28
     - The pair was current-limited (0.77 V differential peak at typ), phase noise only worsened with the
       base-bias code, and the predictor's minimum sat at code 0.
     - high
     - The tail mirror is x48 (7.7 mA at it 8) and the base-bias DAC runs from 1.14 to 1.59 V, so the
       top codes reach the LiT limit. The VCO's own white phase noise is now lowest at vb 5 to 12 in
       every band of the locking range at every corner. With the bias part of R23 added, the total is
       lowest at vb 0 or 5, and the linear predictor's minimum still sits at vb 0. ``make fit`` on the
       gate-filter trial of R23 did not finish.
     - ``make fit`` sweep, which prints the optimum's code in every column. cal-optimum-bias-noise in
       ``signoff/pending``.
   * - R29
     - The pump's output cascode sources float between pulses, so each pulse first lifts them and the charge per cycle bends through zero error (gain near lock about 2.5 times nominal).
     - high
     - Not made yet. Keep-alives of about 5 % on every output and dump cascode, cancelling at vc, equal up and down drive delay, and the filter sized again from the new gain.
     - Not covered yet. The filter is sized for today's gain near lock (``doc/notes/model-small-signal-gain.md``).
   * - R30
     - model_agreement compares the settling runs with a model from their own deck's charge table, while the model rows come from another parameter set that no transistor run checks; both compared runs are phase steps.
     - high
     - Not made yet. One function builds the model's parameters from block decks for the model rows and the comparison, over a phase step and a true frequency step.
     - Not covered yet. model_agreement is judged as before (3.5, 8.0 and 5.1 % in the CI run of cc9c4b3).
   * - R31
     - lock_cycles admits about 50 MHz of frequency error, and its runs start from .ic values with the tank kicked at t = 0.
     - medium
     - Not made yet. The row prints the frequency error of its count, and the runs start after a warm-up with reference edges.
     - Not covered yet.
   * - R32
     - K_v and the band plan are taken at a fixed tail code, where the extracted core swings about 25 % more than the schematic and its K_v halves.
     - high
     - The schematic takes pre_layout=0 and the drawn junction areas, as the extraction does, and the
       loop's benches simulate the extracted core. The tail code is the logic's reset code (IT_DEFAULT),
       set to 5, where the extracted core's swing stays under the collector-base conduction at fast
       (``doc/notes/vco-tail-code-lit.md``). The benches read it
       from the RTL and the tank bench prints code, amplitude and K_v on both netlists. The logic does not
       set the code per corner, and the predictor's fit was taken at other codes (``fit-extracted-core`` in
       ``signoff/pending``).
     - ``tank`` of ``signoff/vco_core.toml`` (tail code, amplitude, K_v, frequency at each corner); the
       loop's rows on the extracted core; ``tests/test_loop_decks.py`` for the code read from the RTL.
   * - R33
     - LVS cannot pass while ``vco_core.sp`` holds ten ideal well capacitors.
     - medium
     - The ten estimates moved to ``vco.sp`` as a subcircuit reached by the wells' names inside the core.
       The kit's Magic rules give n-well no capacitance, so they stay beside the extracted core too.
     - LVS match in ``signoff/vco_core.toml``.
   * - R34
     - The drawn bank switches load the tank more than the schematic says (42.6 against 33.5 um2 of drain a switch).
     - medium
     - The kit's PCells already share each diffusion between two fingers (0.19 um a side), so the
       schematic takes the drawn areas. The extracted core's range then missed the band plan, so the bank
       units and switches are 30 % larger and the coil 0.396 nH (``doc/notes/layout-band-plan-extracted.md``).
     - ``vco_low``, ``vco_high``, ``vco_overlap`` and ``centre_band_frequency`` on the extracted core.
   * - R35
     - The bandgap core's thermal noise reaches the tank through vbase and vwell unfiltered.
     - high
     - A 4 kHz filter (2 Mohm of rhigh, 20 pF of cap_cmim) on the DAC's level for vbase and on vwell's set
       point, each bypassed by a thick pMOS while the logic's quiet output is low (``spice/bias.sp``,
       ``doc/notes/bias-vdd-referred-base.md``). Near the LiT limit the tail current's noise now sets most
       of the bias share (``doc/notes/vco-lit-operating-point.md``). The tail DAC's gates now sit behind
       an 80 kHz filter with the same bypass, vwell's and vbase's amplifiers are quieter, and the VCO's tail
       filter is 510 to 580 kohm of rhigh with a switch that quiet controls (``doc/notes/bias-noise-share.md``,
       ``doc/notes/vco-tail-filter-bypass.md``): the bias share at fast fell from 0.523 to 0.075 ps (model
       bench at fast outside CI).
     - ``bias`` rows bias_code_step_error, bias_bypass_step and bias_itail_supply; the model bench's row
       ``jitter_bias`` (at most 60 fs), in ``signoff/pending`` after three attempts.
   * - R36
     - The base-bias range runs past the LiT limit, and the reverse emitter-base rating is set by code 0 with the top tail code.
     - high
     - The base-bias range is vdd less 0.54 to 0.24 V, placed from sweeps so that the phase-noise
       minimum lies inside it with the junction 0.33 to 0.42 V forward (``doc/notes/vco-lit-operating-point.md``).
       AMP_MAX (0x12) bounds the amplitude code that the calibration keeps. The stress bench runs the
       corners of the base-bias and tail code space and a coarse grid between.
     - ``stress`` rows on the 4 by 4 code grid at fast and 125 C, stress_monotonic; ``vcogain`` row
       vco_pn_optimum_inside; the logic cases for AMP_MAX.
   * - R37
     - The predictor is linear in the base-bias code and cannot place an optimum inside the range.
     - high
     - Not made yet. The table at 10 MHz, a hinge term and the amplitude term fitted within columns.
     - Not covered yet. cal-optimum-bias-noise in ``signoff/pending``.
   * - R38
     - Supply pushing comes from the bias block's outputs and from slice 1's well on vdd.
     - medium
     - vbase is referred to vdd, the bias block's copies and vwell hold within 1 %/V and 0.02 V/V of vdd
       (``doc/notes/bias-supply-rejection.md``), and slice 1's well is on vwell.
     - ``bias`` supply rows; ``vcogain`` rows vco_pushing and vco_pushing_1mhz (in ``signoff/pending``
       where missed).
   * - R39
     - The calibration's logic cases cannot see a broken stop.
     - high
     - Not made yet. A case whose predictions fall with the code, and a planted stop fault.
     - Not covered yet.
   * - R40
     - An override written during the calibration is not honoured.
     - medium
     - Not made yet. An override ends the calibration and clears cal_fail.
     - Not covered yet.
   * - R41
     - The logic notes gave a reset target of -13568 while ``regs.sv`` resets to -11430.
     - low
     - The logic notes follow the RTL (-11430, -89.30 dBc/Hz).
     - Reading of ``doc/blocks/logic.md`` against ``rtl/regs.sv`` and ``rtl/pn_coef_pkg.sv``.
   * - R42
     - The loop settles with a slow tail of 150 to 190 reference cycles when the lock voltage lies far from vpre.
     - medium
     - Not made yet. The zero is placed again when the filter is sized for the linear pump.
     - Not covered yet.
   * - R43
     - The bench's lock test misses vc outside the window and misjudges a trace that crosses zero.
     - medium
     - Not made yet. Every last cycle within the window, edges paired by nearest edge, and vc inside 0.4 to 1.4 V.
     - Not covered yet.
   * - R44
     - CI did not fit its time on another machine of the same kind: 74.5 minutes and a model bench past its
       30 minutes, about 560 core-minutes, and the drawn core's configuration never ran.
     - high
     - Partly made. Every bench prints ``bench_minutes`` and ``bench_cpu_minutes`` and every ngspice run
       records its core and wall seconds (``cost.txt``, ``benches/deckrun.py``). The model bench starts its
       jitter runs beside its block runs and splits the ISF run in two; the lock bench runs its filter,
       buffer and port decks beside the band search and warm-up; the flow routes on two threads and runs the
       DRC deck's two parts side by side. The sum was not halved: the runs that the rows need (ten-cycle
       runs, settling runs, 20 mismatch samples, the counter's whole window) set a floor near today's sum
       (``doc/notes/ci-cost-floor.md``).
     - The README's cost table, from the reference run of c3fc98c and the CI run on the same machine.
       ci-wall-time in ``signoff/pending``.
   * - R45
     - The noise estimate's pushing runs moved the tail code with the base-bias code, so the bias share
       and the jitter on the extracted core (1.377, 1.339 and 0.384 ps) were a bench error.
     - high
     - Each pushing run moves one code from the base run's codes and is read against the period run at the
       base codes (``sensitivity_codes`` in ``model/noise.py``). The ISF, reference-buffer and latch runs
       take 200 steps a cycle and the period runs 50.
     - ``tests/test_noise.py``: every pushing and bias deck differs from its base deck in one code only,
       and the steps a cycle of each run. jitter and jitter_stretch at every corner: 0.250, 0.461 and
       0.206 ps at typ, slow and fast in the CI run of 5d52788 (an estimate from the ISF and ``.noise``).
   * - R46
     - The benches run a base-bias code that the calibration never keeps, where the pair is current-limited.
     - high
     - One table of operating codes (``model/operating_codes.csv``) that every bench reads, with each
       corner's base-bias code of lowest phase noise and its tail code.
     - ``vcogain`` rows vco_pn_optimum_inside and vco_pn_table_code at every corner (best codes 10, 13 and 7
       against the table's 9, 13 and 5 in the CI run of 2657ea6; fast in ``signoff/pending``,
       ``doc/notes/vco-pn-table-code.md``); ``tests/test_codes.py``.
   * - R47
     - Slice 1's well and the clamps' bulks sit on vdd, which sets most of the supply pushing.
     - medium
     - Slice 1's well feed and every clamp's bulk are on vwell, in the schematic and the drawn core.
     - ``vcogain`` rows vco_pushing and vco_kv_span; the drawn core's LVS.
   * - R48
     - The reverse emitter-base rating was read at 3 ns while it still rose (0.930 V, 0.984 V at 20 ns).
     - high
     - Every stress run lasts until its rated peaks have settled and prints its drift; a run still
       drifting fails. The vbase buffer is a follower with a pMOS output, which sources the base current.
     - ``tests/test_stress_settle.py``; the ``stress`` rows, their printed drift, and vbase_sag (the DC
       drop under twice the largest base current of the code grid).
   * - R49
     - The decks that set the band plan left out the VCO's wire loads.
     - medium
     - One subcircuit of route estimates (``vco_routes`` in ``spice/vco.sp``), instanced inside ``vco``, so
       every deck that holds the VCO carries it once. With it vco_high missed at slow (16.205 GHz at
       125 C), so the coil is 0.381 nH (``doc/notes/vco-band-plan-routes.md``). The lower K_v at fast then
       took the peaking to 1.54 dB, so the pumps run at code 3 (``doc/notes/loop-pump-code-routes.md``).
       A deck that names a node missing from its ``vco_core`` fails.
     - ``vco`` rows vco_low, vco_high and vco_overlap; ``tests/test_inner_nodes.py``; bandwidth and
       peaking at every corner.
   * - R50
     - bandwidth, met on the schematic, was moved to pending when the extracted core read 2.79 MHz at fast.
     - high
     - Met again at the operating table's codes with the restaggered slices, without a per-band pump code:
       3.03 to 7.01, 3.07 to 5.82 and 3.45 to 7.37 MHz, peaking 1.16, 0.99 and 1.25 dB (CI run of 2657ea6).
     - ``model`` rows bandwidth and peaking at every corner.
   * - R51
     - The logic's power is mostly its clock tree and hold buffers.
     - medium
     - Not made yet.
     - logic_power in ``signoff/pending``.
   * - R52
     - The routed logic has no LVS and no antenna check.
     - low
     - Not made yet.
     - Not covered yet.
   * - R53
     - The drawn core is sprawling and not symmetric.
     - medium
     - Not made yet.
     - Not covered yet.
   * - R54
     - The datasheet said that the loop was simulated on the core's schematic.
     - low
     - The datasheet and the block notes follow the design, each figure naming its run.
     - Reading of ``doc/datasheet.md`` and ``doc/blocks/``.
   * - R55
     - The VCO moves with vddl at the lock point.
     - medium
     - vddl's pushing is measured beside vdd's. Its path is the core's own vddl pin (the bank drivers),
       as the bias outputs take under 1e-4 V/V from vddl. The path is not removed yet.
     - ``vcogain`` row vco_pushing (worst of vdd and vddl), in ``signoff/pending``.
   * - R56
     - The calibration stops at the first code that meets the target, so it never finds an interior optimum.
     - high
     - Not made yet.
     - Not covered yet.
   * - R57
     - After a loss of lock the calibration would run with the base-bias filter in circuit.
     - high
     - The logic's quiet output is low in the preset, search, calibration and fault states, after every
       restart, and for 1 us after a VBIAS write or a move of the code (``rtl/seq.sv``).
     - Logic cases: cold start, loss of lock at a non-zero code, VBIAS writes while locked and in manual
       mode; the plant refuses a code moved with the filters in; ``bias`` row bias_code_step_error and its
       planted fault.
   * - R58
     - Gating the host registers by lock state breaks the host port.
     - high
     - Not made yet (no clock gating is built).
     - Not covered yet.
   * - R59
     - The CI budget cannot close bench by bench as first written.
     - high
     - The stress bench runs the corners of the base-bias and tail code space and a coarse grid between
       (16 VCO runs, as many as the base-bias sweep it replaced), each run as long as its tail code's peaks
       take to settle; the README's cost table records each bench.
     - The README's cost table; stress_runs and stress_monotonic.
   * - R60
     - A filtered vbase returned to ground would stop following vdd above its corner.
     - medium
     - vbase's filter capacitor and a 10 pF output capacitor return to vdd; vwell's filter returns to vss.
     - ``bias`` row bias_base_supply; ``vcogain`` row vco_pushing_1mhz, an estimate from the AC transfer
       and the DC sensitivities (0.191, 0.202 and 0.166 in the CI run of 2657ea6, in ``signoff/pending``
       with three attempts, ``doc/notes/vco-pushing-1mhz.md``).
