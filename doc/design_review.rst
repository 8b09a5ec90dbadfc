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
