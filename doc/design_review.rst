Design review
=============

The plan of the converter was reviewed once before any design work. Every finding
below was worked through crossing by crossing against the plan, and the plan was
corrected before the circuits were drawn up. A second set of cases was raised later
against the same plan and is listed in its own table. Crossings count steps of
312.5 ps from the reference edge at the ring's mux, and phase 7 is the mux's ring
input.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The select held the reference for a whole ring cycle (62 to 70). The ring
       input fell at 68 while the reference was still high, so every later edge of
       the frame came 625 ps late, or the ring stopped until the reference fell.
     - high
     - The select is Q and W. Q is the terminal count retimed on phase 3 and W is
       the phase 5 tap, high from 62 to 66. W falls because of the injected edge
       itself, so the mux returns while both of its inputs are high.
     - convert: ``sel_rise_margin_ps``, ``sel_fall_margin_ps`` and ``codes_right``
   * - 2
     - The phase detector's reference was gated by the select too, so from a slow
       start it saw only 0.8 ns of UP against 6.6 ns of DN and never locked from
       the discharged filter.
     - high
     - A true phase-frequency detector. The reference passes a matched gate that
       is never closed, and only the eighth edge is gated, by Q. The filter is
       pulled to VDD in power-down, so the ring starts fast.
     - startup: ``first_code_ns`` from a filter at VDD; settle: ``cycles``
   * - 3
     - Counter B steps half a cycle after A. Taking B for phases 6, 7, 0 and 1
       read 16 codes wrong.
     - high
     - The coarse count is A for f of 2 to 5, B for f of 0 or 1 and B minus 1 for
       f of 6 or 7.
     - ``tests/run_logic.tcl`` (every code, with k = 0, 1, 6, 7, 8, 56, 62, 63
       called out, counter clocks ideal, late and early); convert: ``codes_right``
   * - 4
     - A source-switched 10 uA pump went on drawing charge after each switch
       opened, about 0.46 ns of static error against the 78 ps row.
     - high
     - A current-steering pump whose idle current flows into a node held at
       VCTRL by a unity-gain buffer.
     - cp_buffer: ``phase_margin_deg``; convert: ``reinjection_step_ps``
   * - 5
     - EN was the only reset and also discharged the filter, so no bench could
       start the logic from reset at a given VCTRL, and EN rising with the
       reference high passed a false edge.
     - high
     - RST_N resets the counters, the encoder and the select and parks the ring on
       the reference. The first reference rising edge after reset launches the
       ring. Benches start in reset with ``.ic`` on VCTRL and the latches.
     - convert and settle start from reset at a given VCTRL; the logic testbench
       checks for unknown outputs after reset
   * - 6
     - The retiming flip-flop's clock-to-Q spans 0.26 ns to 0.9 ns over corners,
       so no single tap placed the select edge inside its window.
     - medium
     - The select edges come from ring phases through one gate, and Q only
       qualifies them.
     - convert: select margins at every corner
   * - 7
     - A separate mux in front of every cell doubled the switching nodes and put
       the converter at 1.01 mW.
     - medium
     - The mux is merged into a starved 2:1 mux-inverter that is identical in all
       four stages.
     - convert: ``power_mw``
   * - 8
     - Logic clocks on two taps and not on the others added 8 ps and 20 ps of load
       on two phases.
     - low
     - Every tap drives two arbiter inputs and one second-level gate of the same
       size.
     - convert: ``phase_step_max_ps`` and ``phase_step_min_ps``
   * - 9
     - A random stop order can put code 63 just before code 0, two stops 312 ps
       apart.
     - medium
     - Stops are at least 5 ns apart. The convert bench takes k = 27 n mod 64,
       whose shortest gap is 8.4 ns.
     - ``tests/test_measure.tcl`` (schedule-2)
   * - 10
     - VALID rose one frame after enable and flagged codes during acquisition, and
       a first-code figure taken from VALID could not fail.
     - medium
     - The first-code figure is read from the codes, and VALID is held low after
       reset.
     - startup: ``first_code_ns`` and ``valid_wrong``
   * - 11
     - With EN low the stage outputs had a mid-rail solution drawing tens of uA.
     - medium
     - EN low clamps every stage output, PB, NB and the arbiter clocks to a rail.
     - powerdown: ``idd_ua``
   * - 12
     - Three long benches at three corners and five seeds came to about 40 minutes
       on eight cores.
     - medium
     - Each deck finds the locked VCTRL from a short open-loop run, settle's two
       starts share one deck, and the CPU time of every bench is recorded.
     - CPU times in the README's bench table

Second set of cases
-------------------

Five further cases were raised against the plan without simulation. Each was checked
against the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - With RST_N tied to EN, a VALID hold-off of 100 periods puts the first valid
       code past 2 us, while a first-code figure that ignores VALID still passes.
     - high
     - The hold-off is 48 periods (0.96 us). ``first_code_ns`` is the time from EN to
       the first code that is presented right with VALID high and followed only by
       right codes.
     - startup: ``first_code_ns``
   * - A2
     - The launching reference edge sets UP, so the detector pairs each reference
       edge with the eighth edge of the frame that it launched and holds a fast ring
       at full speed.
     - high
     - The detector is held clear from reset until counter A first reaches 3 and is
       cleared again whenever A is 2, so every comparison starts from idle.
     - startup from a filter at VDD: ``first_code_ns``; ``tests/run_logic.tcl``
   * - A3
     - With RST_N held high and EN cycled, the counters, select and hold-off are not
       reset and codes up to twice the true value are flagged valid.
     - high
     - The logic is reset whenever EN or RST_N is low. The counters are also held
       clear until the launching edge, because the parked ring follows the
       reference level after reset.
     - startup: second enable with RST_N held high, ``valid_wrong``
   * - A4
     - Taken as the eighth edge less the reference edge, the re-injection step is
       what the loop nulls, so a real phase jump at cell 1 passes unseen.
     - medium
     - The step is measured at the output of cell 1, as the phase 0 period across
       re-injection less the mean of the other seven periods. The reference reaches
       the mux through two replica delay cells, matched in the stop path.
     - convert: ``reinjection_step_ps``; settle: ``cycles``
   * - A5
     - No row checks the routed logic's timing against the ring phases and the stop
       edge.
     - medium
     - Not built yet. The logic flow must constrain TC to the phase 3 edge and the
       counters to STOP_CK, and the co-simulation must use the routed delays. The
       item stands in ``signoff/pending``.
     - not built yet

Review of the first cut
-----------------------

The first transistor cut was reviewed against the revised plan, and the plan was
reviewed once more. Each finding below has its fix, or the reason that it stands open,
and the run that shows it. Figures are from the schematic. ``cell1``, ``pump`` and
``ring_range`` are block benches run outside CI with ``signoff sim``; the others are the
sign-off benches of ``signoff/tdc.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pump's source current was 17 % below its sink current at tt, because the
       two copies of the control current differed in length, and small copies gave
       about 14 % sigma of the ratio (hand).
     - high
     - Source and sink copy the one reference NCP through identical units (n 1/4, p
       3/3, seven a side). From the kit's slopes and gm/id at lock the ratio varies by
       about 1.8 % sigma (hand, beside the devices). The ratio over VCTRL from 0.4 V to
       VDD - 0.4 V is 0.965 to 1.004 at tt, 0.966 to 0.999 at ss_cold and 0.924 to
       0.992 at ff_hot, where the p sources lose headroom at the top. The overlap of UP
       and DN is 194 ps at tt, 309 ps at ss_cold and 135 ps at ff_hot against 150 ps,
       and stands open.
     - ``pump``: ``ratio_min``, ``ratio_max``, ``icp_ua``, ``overlap_ps``
   * - R2
     - The pump buffer held its node 79 mV to 167 mV below VCTRL, with tails of about
       2.5 uA, and ``cp_buffer`` drove ideal 15 uA sources.
     - high
     - Tails of four pump units each (about half the pump current), longer input
       pairs, low-threshold loads and 1 pF on the node. ``cp_buffer`` now runs the real
       detector, pump and vtoi currents. The node tracks within 5 mV to 12 mV near
       mid-rail, but 21 mV at tt and 35 mV at ff_hot at VDD - 0.4 V, so the 10 mV row
       stands open.
     - ``cp_buffer``: ``tracking_mv``, ``phase_margin_deg`` (87.5, 89.0 and 86.3
       degrees)
   * - R3
     - The deselected ring branch of cell 1 shares the charge of an internal node onto
       P0 at re-injection, so the injected edge came 67 ps early at tt (117 ps with
       equal input slopes).
     - high
     - Equalizers driven by SEL and SELB tie the ring branch's internal nodes to the
       output while it is deselected, present and off in cells 2 to 4. The edge is now
       28.5 ps early at tt, 40.9 ps at ss_cold and 21.3 ps at ff_hot, still outside the
       10 ps budget, and stands open.
     - ``cell1``: ``cell1_asymmetry_ps``; convert: ``reinjection_step_ps``
   * - R4
     - The reference path carried 5 fF of wire and no arbiter inputs, and its edge was
       slower than the ring's, about 31 ps at the detector.
     - medium
     - REFP and REFN carry a ring node's load (tap buffer, two idle arbiter inputs, a
       second-level gate and the same wire estimate). The detector's reference comes
       from a copy of the window stage held open, loaded as cell 1 is at re-injection.
       Edges at the mux: 228 ps and 255 ps for the reference against 235 ps and 280 ps
       for the ring (20 to 80 %, fall and rise, tt). The detector offset is 11.6 ps at
       tt and 41.3 ps at ss_cold against 6 ps, and stands open.
     - ``cell1``: ``ref_fall_ps``, ``ring_fall_ps``, ``detector_offset_ps``
   * - R5
     - REF's falling edge reached cell 1 at crossing 32 and moved P0 by 25 ps, at a
       place that followed REF's duty cycle.
     - medium
     - The second replica stage passes REF only while the window is open (Q or HOLD,
       crossings 60 to 68). Between duty cycles of 30 % and 70 % the injected edge moves
       by 1.27 ps at tt, 0.54 ps at ss_cold and 0.70 ps at ff_hot. Other ring edges
       still move by 15 ps at tt and 76 ps at ff_hot through the shared starving lines,
       which stands open with R16.
     - ``cell1``: ``duty_shift_ps``, ``ring_duty_shift_ps``
   * - R6
     - The top of the control range collapsed: the p diode needed 1.23 V of Vsg at 11 uA,
       and the ring reached 444 MHz at ss_cold with VCTRL at VDD.
     - high
     - The transconductor works into a low-threshold p diode, eight repeated mirror
       units make the control current, PB is sunk by eight n units, and a limiter from
       the bias keeps the ring below 800 MHz at ff_hot. The ring runs at 155, 104 and
       250 MHz at 0.4 V, 616, 432 and 789 MHz at VDD - 0.4 V, and locks at 0.70, 0.94
       and 0.58 V (tt, ss_cold, ff_hot). The ring stage itself tops out near 457 MHz at
       ss_cold, so the 500 MHz mark and a loop gain of 0.15 there (0.08 by hand) stay
       open.
     - ``ring_range``: ``f_low_mhz``, ``f_high_mhz``, ``f_vdd_mhz``,
       ``vlock_headroom_v``; settle: ``a``
   * - R7
     - ``bias_start`` passed with the start-up device removed, because settling was
       judged against the run's own final value, and the ramp case was timed from the
       ramp's end.
     - high
     - A final current below half the designed 5 uA gives the whole window as the
       settling time, and the ramp is timed from the supply's 1.62 V crossing. The bias
       was redesigned for the ramp case (design notes, "Bias").
     - ``bias_start``: ``settle_ns``, ``bias_ua``; fault ``bias_no_startup``
   * - R8
     - The lock search missed by 23 mV at tt and about 40 mV at ss_cold, so convert did
       not start locked and settle's starts were not 30 mV either side.
     - high
     - Secant steps on the free-running ring's period, then five closed-loop frames from
       the estimate, whose mean control voltage is the lock. convert prints
       ``lock_error_mv`` and settle ``start_above_mv`` and ``start_below_mv``, each held
       by a project row (3 mV, and 27 mV to 33 mV).
     - convert: ``lock_error_mv``; settle: ``start_above_mv``, ``start_below_mv``
   * - R9
     - At the slow corner counter A read for f of 2 to 5 was stale, so code 2 read 58.
     - high
     - The split is B for f of 0 to 3 and A for f of 4 to 7, with 0.198 ns of margin at
       the slow corner and 0.230 ns at the fast corner, which allows a counter tree
       between 0.23 ns earlier and 0.20 ns later than the stop tree. Cases with 0.7 ns
       of skew stay listed misses until the flow constrains the trees.
     - ``tests/run_logic.tcl`` with Liberty delays at both corners and tree cases
   * - R10
     - A stop at code 63 was seen a period late, so VALID fell while CODE held a right
       conversion.
     - high
     - A conversion belongs to the current or the previous frame by its coarse count
       against counter A, decided in the CK_A domain.
     - ``tests/run_logic.tcl``: code 63 followed by a missing stop
   * - R11
     - CODE still moved 6.6 ns after the stop, after the next stop that 5 ns allowed.
     - medium
     - STOP comes at least 10 ns after the previous one and CODE settles within 10 ns.
       convert takes the centres as k = 33 n mod 64 (10.3 ns apart), reads each code
       10 ns after its stop and prints the latency.
     - convert: ``code_latency_ns``; ``tests/run_logic.tcl`` stop sweep
   * - R12
     - TC left the logic 1.66 ns after CK_A at the slow corner, so phase 3 could miss it,
       and the decode needed 3.25 ns against one CK_A period.
     - medium
     - TC is launched by counter B (crossings 52 to 60), and the decode runs one edge
       after its registered inputs.
     - ``tests/run_logic.tcl`` TC checks; convert: select margins
   * - R13
     - EN tied to RST_N rising with REF high launched the ring mid-period.
     - low
     - The ring is launched only by a rising reference edge after a falling one seen
       since reset.
     - startup (EN rising with REF high); restart (EN cycled with RST_N high, REF low and
       high); ``tests/run_logic.tcl``
   * - R14
     - Figures that coverage relied on were judged by no row; ``phase_margin`` read a
       loop with positive feedback as 310 degrees; settle ran without stops.
     - medium
     - Project rows in ``signoff/tdc.toml`` for valid_wrong, the bias current, the code
       latency, the select margins, the buffer's tracking, the lock premise and the
       loop gain. ``meas::phase_margin`` refuses a loop whose phase starts beyond 135
       degrees, and swapping the buffer's inputs by hand stops ``cp_buffer``. settle has
       a stop in every frame.
     - ``tests/test_measure.tcl`` (phase_margin-start); the project rows
   * - R15
     - The first cut took about 11.5 CPU minutes a simulated microsecond, 480 CPU minutes
       in all and 58 minutes on eight cores.
     - medium
     - KLU, ``xtrtol=7`` and a 20 ps step limit (2.4 times less CPU on an open-loop run,
       no period moved by more than 1 ps), convert in 33 stop frames instead of 64,
       startup with one enable, the restart at tt alone, and a lock search on the
       analog part alone. The whole run still exceeds 240 CPU minutes and stands open:
       with the integration of R17 the clean-clone CI run at commit 1c1265c took 83.8
       minutes and 488 CPU minutes (doc/design_notes.rst, 'Run time').
     - README, bench table and run time
   * - R16
     - The step followed the stop's place in the frame, from -97 ps to +14 ps at tt.
     - high
     - Not fixed. Block runs show one stop clock edge moving the next ring edges by
       9.4 ps at tt and 47.8 ps at ff_hot through the shared starving lines, even with
       the replica stages on filtered copies of PB and NB.
     - ``cell1``: ``stop_shift_ps``; convert: ``reinjection_step_ps``
   * - P1
     - The step's own budget added up to 75 ps against the 40 ps that the code budget
       gives it.
     - high
     - The step's budget is cell 1 10 ps, pump 8 ps, reference path 6 ps, disturbance
       6 ps and mismatch 10 ps (3 sigma).
     - convert: ``codes_right`` and ``reinjection_step_ps``
   * - P2
     - A detector reference taken before the window gate, or gated by it, runs the loop
       away from a start below lock.
     - high
     - The detector's reference passes a copy of the window stage held open, with the
       same load.
     - ``cell1``: ``detector_offset_ps``; settle from 30 mV below
   * - P3
     - With 8 ns between stops CODE settled after the next stop at the slow corner.
     - medium
     - 10 ns between stops, CODE settled within 10 ns, k = 33 n mod 64.
     - convert: ``code_latency_ns``
   * - P4
     - A settling band around the designed current fails a bias that starts at the outer
       corners.
     - high
     - The 2 % band is around the run's own final current, and a final current below
       half the designed one fails separately.
     - ``bias_start``
   * - P5
     - startup with two starts, convert and settle came to about 420 CPU minutes.
     - medium
     - The EN-cycled restart is its own pair of decks at tt, and startup keeps one start
       with a 1.26 us window.
     - README, bench table
   * - R17
     - The benches' integration (gear, 20 ps step cap), chosen on open-loop periods, made
       the closed loop's re-injection steps 15 ps to 23 ps more negative than a run with
       a 2.5 ps cap, so the step at tt read 38.7 ps where the same circuit gives about
       80 ps.
     - high
     - Trapezoidal integration with a 12.5 ps cap, within 2 ps of the reference, for 35 %
       more CPU time (doc/design_notes.rst, 'Integration error in the re-injection
       step').
     - ``make integration``; every bench's figures
   * - R18
     - Runs stopped with 'timestep too small' near 1e-23 s at reference edges (45 ns,
       205 ns) whenever the step cap or the method changed.
     - high
     - The logic bridge's output delay moved from 200 ps, a whole number of every step
       cap and of the reference period, to 201.2345 ps; the runs that had stopped ran
       to their end.
     - ``make integration`` (gear and trapezoidal 10 ps runs); startup and restart
   * - R19
     - The routed logic misses setup at ss_100C_1v60 by 1.891 ns with the 5 % derate: the
       decode from the held arbiter word into the code and VALID registers takes about
       4 ns of the 2.5 ns ring period, and counter A reaches the stop capture 0.72 ns late
       because the CK_A tree is 0.31 ns longer than the stop tree.
     - high
     - The arbiter word is decoded before it is copied (``fine_held``, ``one_edge_held``,
       ``half_without_edge``), the same-frame compare is registered beside the held
       capture, the wrap and the hold-off flags are registered, and counter A keeps a light
       copy for the stop capture. The slack is now -0.639 ns, on the CODE, VALID and HOLD
       outputs against their half-period budgets and on counter A's copy into the stop
       capture (-0.21 ns); listed (``flow_setup_slack``).
     - ``flow``
   * - R20
     - At the slow corner's register delays the worst code settles 10.37 ns after the stop
       (11.07 ns with 0.7 ns clock trees), over the 10 ns of the pin table.
     - medium
     - Listed (``logic_latency``); the decode needs one CK_A edge fewer.
     - ``logic`` (listed misses)
   * - R21
     - The drawn core's phase wiring (about 42 fF a node) slows the extracted ring to
       121 MHz at VCTRL = VDD - 0.4 V at tt.
     - high
     - The core is now three stacked rows with the taps between the ring rows (19.5 fF to
       22.8 fF a node, 200.9 MHz at tt, ``signoff run signoff/mdll_core.toml`` of
       2026-12-23); most of what is left lies inside the delay cell's routing channel. The
       core stays schematic in ``signoff/tdc.toml``; listed (``core_ring_high``,
       ``mdll_core_layout``).
     - ``signoff/mdll_core.toml``: ``core_ring``
   * - R22
     - The model's driver compared its launching reference edge with an exact real
       equality, and a measured parameter set (sums of real delays) failed it.
     - low
     - The edge is compared within 1 fs.
     - ``model``
   * - R23
     - With two fixed mismatch seeds at tt the arbiters' sampling instants spread over
       18.8 ps against the 10 ps arbiter share of the code budget.
     - medium
     - Not yet sized; the model takes each arbiter's instant from its own search, so the
       spread shows in DNL and in the model's agreement.
     - ``model`` and ``convert`` (block run ``arbiter_offset``)
   * - R24
     - The jitter estimate at ff_hot is 0.094 LSB against the 0.05 LSB stretch limit, and
       about 90 % of the stage's in-band noise comes from the shared bias and control
       stage.
     - low
     - Stretch row, printed only; the bound that adds the shared part in step is printed
       beside it.
     - ``jitter``
   * - R25
     - A copy of counter A without reset, cleared by ck_a edges while HOLD was high, left
       the coarse bits unknown in the first start of the restart run at tt (three wrong
       codes with VALID high), while the logic benches passed because the model's parked
       ring clocks ck_a on every reference edge.
     - high
     - The copy has the reset of the rest of the logic (0.21 ns of setup slack lost on the
       path into the stop capture).
     - ``restart`` at tt, signoff sim of 2026-12-23
   * - R26
     - The model block run opened each frame at the reference edge at the mux, but the
       ring's phase 7 crossing comes up to 212 ps before that edge at seed 2, so the convert
       and model benches stopped at seeds 2 and 5.
     - high
     - Each frame opens just ahead of the phase 7 crossing nearest the reference edge.
     - clean-clone CI run of 2026-12-23 at commit 2242f39 (the failure); records of that
       run read again (the fix)
   * - R27
     - No planted slip in a tap buffer moves a model figure past its limit at every corner
       while the phases stay in order (four slips tried).
     - medium
     - Listed (``fault_circuit_model``); a tap buffer output stage near l=0.8 is the next
       try.
     - ``model`` on patched copies, signoff sim of 2026-12-23
   * - R28
     - The planted model fault of R27 at l=0.8 keeps the phases in order and moves the
       model's DNL past 0.5 LSB at every corner (0.75, 0.9375 and 0.5625 LSB at tt, ss_cold
       and ff_hot); the ff_hot figure is one sweep step above the limit.
     - medium
     - ``tests/faults/tap_buffer_typo.patch`` is the planted model fault of
       ``signoff/tdc.toml``.
     - ``model`` on a patched copy, signoff sim of 2026-12-23
   * - R29
     - The restart run started 80.6 minutes into the clean-clone CI run at 174165a and ran
       22.3 minutes alone at its end, because signoff starts the benches of project rows
       after those of locked rows.
     - medium
     - Split into two decks, ``restart_ref_low`` and ``restart_ref_high`` (the second
       start follows a ten-frame first one), which the startup job at tt runs beside its
       own deck (``benches/enable_run.tcl``), inside the locked rows' phase.
     - ``startup`` at tt
   * - R30
     - The converter's transfer offset moves from -0.30 LSB at ss_cold to +0.48 LSB at
       ff_hot (-0.01 LSB at tt), so at ff_hot the code centres lie 0.02 LSB from the model's
       code edges and the model agrees at 39 centres. The stop pin to the arbiters' sampling
       instant scales by 1.64 from ff_hot to ss_cold and the reference pin to crossing 0 by
       1.36; nothing in the reference path copies the arbiters' clock to sampling delay.
     - high
     - Not mended yet (``model_agreement`` in ``signoff/pending``). A first cut with an
       arbiter copy in the reference path flattened the offset at tt and ss_cold but left
       the ff_hot lock search unsettled (``doc/design_notes.rst``, 'Timed model').
     - ``model`` block-run parameters, clean-clone CI run of 2026-12-23 at commit 174165a;
       ``model`` at the three corners on the first cut, signoff sim of 2026-12-23
