gigaring-radar-tdc datasheet
============================

The converter is a duty-cycled 6-bit time-to-digital converter for the receiver of an
impulse-radio UWB radar on SKY130 (sky130A). It measures the time from the rising edge of
the 50 MHz reference REF, the radar's transmit trigger, to the rising edge of STOP, the
pulse detector's output, in 64 steps of 312.5 ps, so one reference period of 20 ns is the
full range. It is powered down between radar frames.

The phase interpolator is a multiplying delay-locked ring. Four pseudo-differential
current-starved stages run at 400 MHz and give eight phases 312.5 ps apart. A 3-bit
counter counts ring cycles, and every eighth cycle the mux in the first stage replaces the
ring's edge with the reference edge, so phase error never accumulates over the frame. A
phase-frequency detector and charge pump trim the ring's starving current so that the
ring's eighth edge meets the reference. On the stop edge eight StrongARM arbiters sample
the phases, the logic samples the counters, and the code is decoded in the logic.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - EN
     - input
     - high converts, low powers the converter down
   * - RST_N
     - input
     - low resets the counters, the encoder, the select and VALID and parks the ring on
       the reference; bias and loop filter are left alone, so RST_N may be tied to EN
   * - REF
     - input
     - 50 MHz reference; its rising edge is time zero
   * - STOP
     - input
     - its rising edge is measured; at most one per reference period and at least 10 ns
       after the previous one
   * - CODE[5:0]
     - output
     - code of the last conversion, settled within 10 ns of the stop and held until the
       next conversion
   * - VALID
     - output
     - high while CODE holds a conversion of the current or previous reference period

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - 0 C to 85 C
   * - REF and STOP drive
     - 50 ohm source, 0.5 ns from 10 % to 90 %, 0.5 pF of pad capacitance on each pin
   * - REF frequency
     - 50 MHz (20 ns); the ring locks to 400 MHz

Ideally, code k holds for a stop between k x 312.5 ps and (k + 1) x 312.5 ps after REF,
both taken at their 50 % crossing at the pins, with its centre at (k + 0.5) x 312.5 ps.
The transfer's offset from this is given under Known limits. There is no trim, so every
figure is untrimmed.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Stop spacing
     - at least 10 ns, at most one stop in each reference period
   * - CODE and VALID settled after the stop
     - 10 ns at most (8.7 ns to 9.2 ns on the schematic over the corners)
   * - VALID after a period without a stop
     - low within 10 ns of the following period's REF edge
   * - Hold-off after EN or RST_N rises
     - 48 reference periods from the launch; VALID stays low until then
   * - Launch
     - the first rising REF edge that follows a falling one after reset, whatever REF's
       level when EN or RST_N rises

Performance
-----------

Figures are from the clean-clone sign-off run of 2026-12-23 at commit 2242f39 (``make
test``, ngspice 45, trapezoidal integration with a 12.5 ps step cap), except those marked
(B), which are from the run of 2026-12-22 at commit 1c1265c, and the mismatch figures
marked (C), from the run of 2026-12-23 at commit 174165a, and the start-up figures marked
(F), from the run of 2026-12-24 at commit 10944c8 (start-up at a 20 ps step cap in a
1.26 us window; that run gave run A's convert, settle and model figures). The analog blocks are
transistors and the ring core is its schematic with estimated wire loads; the extracted
core is not yet in the converter's sign-off (see Known limits). Corners are tt (1.8 V,
27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 85 C); the mismatch column is five fixed
seeds at tt. Model figures come from the timed real-number model with parameters from
block runs of the same corner, its DNL and INL from a sweep of 16 points to an LSB. The
jitter figure is an estimate from ``.noise`` of one ring stage, because ngspice has no
periodic noise analysis and its devices are silent in transient. The routed logic misses
setup at the slow Liberty corner (see Known limits).

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 14 8

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - 5 seeds
     - Source
   * - Codes right at the 64 centres
     - 64
     - 64
     - 57
     - 64
     - 59 to 64 (C)
     - schematic
   * - Re-injection step
     - 78 ps
     - 80.2 ps
     - 34.1 ps
     - 154.2 ps
     - 54.5 to 284.4 ps (C)
     - schematic
   * - Cycles to settle from 30 mV
     - 30
     - 18
     - 31
     - 15
     - 12 to 22 (C)
     - schematic
   * - Sign changes while settling
     - 1
     - 9
     - 1
     - 3
     - 3 to 11
     - schematic
   * - Enable to first valid code
     - 2000 ns
     - 1056.5 ns (F)
     - none in 1.26 us (F)
     - 1046.2 ns (F)
     - 1056.5 to 1097.1 ns (F)
     - schematic
   * - Bias settling within 2 %
     - 1000 ns
     - 165.5 ns
     - 192.1 ns
     - 801.2 ns
     - 164.0 to 188.8 ns (B)
     - schematic (B)
   * - Pump buffer phase margin
     - 60 degrees
     - 87.5
     - 89.0
     - 86.3
     -
     - schematic (B)
   * - Power, converting every period
     - 1.0 mW at tt
     - 0.718 mW
     - 0.557 mW (B)
     - 1.032 mW (B)
     - 0.716 to 0.737 mW (C)
     - schematic
   * - Supply current, EN low
     - 2 uA at ff_hot
     -
     -
     - 0.19 uA
     -
     - schematic (B)
   * - CODE latency after the stop
     - 10 ns
     - 8.86 ns
     - 9.16 ns
     - 8.69 ns
     - 8.84 to 8.88 ns (C)
     - schematic
   * - DNL
     - 0.5 LSB
     - 0.125 LSB
     - 0.063 LSB
     - 0.125 LSB
     -
     - model
   * - INL
     - 1 LSB
     - 0.180 LSB
     - 0.117 LSB
     - 0.146 LSB
     -
     - model
   * - Model against transistors at the 64 centres
     - 64
     - 64
     - 57
     - 39
     - 1 to 64 (C)
     - model and schematic
   * - Jitter, estimate from .noise (stretch)
     - 0.05 LSB
     - 0.040 LSB
     - 0.014 LSB
     - 0.094 LSB
     -
     - schematic
   * - Extracted ring core at VCTRL = VDD - 0.4 V
     - 500 MHz
     - 200.9 MHz
     - 139.5 MHz
     - 260.0 MHz
     -
     - extracted

Plots
-----

The plots are drawn by ``scripts/plots.tcl`` (``make plots``) from the records of the
sign-off run named in each title.

.. image:: model_linearity.png
   :alt: DNL and INL against code from the timed model at tt, ss_cold and ff_hot

.. image:: reinjection_step.png
   :alt: largest re-injection step after lock at each corner and seed

.. image:: startup_tt.png
   :alt: VCTRL, EN and VALID after EN at tt, with the first valid code

.. image:: mdll_core_layout.png
   :alt: drawn ring core, three rows

Power-down and start-up
-----------------------

While EN is low the bias, the control stage and the charge pump carry no current, the
edge receivers are gated, every stage output, both starving biases and the arbiter clocks
are clamped to a rail, and the loop filter is held at its power-down level. After EN rises
the bias starts within about 200 ns at tt and ss_cold and 800 ns at ff_hot, the true
phase-frequency detector acquires from the power-down level, and the logic presents the
first valid code after its hold-off of 48 reference periods, about 1.05 us after EN at tt
and ff_hot. Cycling EN with RST_N held high resets the logic as RST_N does: at tt, with
RST_N high, EN rising with REF low gave its first valid code 1046.5 ns after EN, and EN
rising again with REF high, three periods after a short first start, 1056.5 ns after EN,
with no wrong code presented valid (schematic, signoff sim runs of the benches
restart_ref_low and restart_ref_high of 2026-12-23).

Known limits
------------

Every row that is not yet met is listed, with its best figure and its reason, in
``signoff/pending``, which every sign-off run prints. The main ones are:

- At ss_cold the ring tops out near 425 MHz, the loop gain falls to 0.045 and 57 of the
  64 codes are right, because the select's timing margins shrink to -13 ps.
- The re-injection step exceeds 78 ps at tt and ff_hot, and flips sign from frame to
  frame after settling.
- The drawn core passes DRC and LVS, but its phase wiring (about 21 fF a node) slows the
  extracted ring far below 400 MHz, so with the drawn core the loop does not lock and the
  converter gives no right code. The figures above are on the schematic core.
- The logic meets hold and routes without violations in the stock OpenROAD flow, but its
  outputs miss setup at the slow Liberty corner (ss_100C_1v60) by 0.64 ns: CODE and VALID
  leave their registers about 1.9 ns after the CK_A edge at the port against the 1.25 ns
  that the output budget allows (OpenROAD flow of 2026-12-23 03:47 UTC).
- The timed model agrees with the transistors at all 64 centres at tt, but at 39 of them
  at ff_hot, where its transfer sits about half an LSB late, so the centres lie near its
  code edges; at ss_cold it shows none of the transistors' seven select misses. The
  transfer offset itself moves from -0.30 LSB at ss_cold to +0.48 LSB at ff_hot (model),
  because the stop path to the arbiters' sampling instant slows more from ff_hot to
  ss_cold than the reference path to the ring's crossing 0.
- The jitter estimate at ff_hot is 0.094 LSB against the 0.05 LSB stretch goal.
- At mismatch seed 5 the select's rise margin falls to -36 ps and 59 of the 64 codes are
  right.
