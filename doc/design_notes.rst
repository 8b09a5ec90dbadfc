Design notes
============

Each note records a failure met while the converter was designed, with its cause and
the fix that was made. Figures are from ``signoff sim`` runs of the schematic unless a
note says otherwise.

Ring stage
----------

**The ring latched at low control current.** The cross-coupled pair that keeps the
true and complement outputs apart first ran from VDD and VSS. Below about 10 uA of
reference current it overpowered the starved drive and the ring stopped. The pair now
sits on the starved rails of its own half cell, so its strength follows the control
current.

**The ring could not reach 400 MHz at ss_cold.** With standard-threshold n devices in
the three-high stack the ring saturated at 396 MHz at ss_cold with the starving
devices fully on. Low-threshold n devices for the data and enable positions, and wide
enable devices, which load only the select lines, raised this to 526 MHz.

**The injected edge came early.** At re-injection the ring branch of cell 1 is
deselected while its data input still switches with the reference. Its internal node,
charged to the starved rail, is then shared onto the output and the injected edge
arrives 70 ps to 85 ps early at tt. Static runs show the two branches equal. Placing
the enable devices next to the output removed the charge path but slowed the ring by
20 % (352 MHz at ss_cold with the control at VDD), so that order was reverted. The
step stays as a systematic offset and is listed in ``signoff/pending``.

**The re-injection step spreads from frame to frame.** At tt the step at cell 1 ranges
from +13 ps to -97 ps between frames, with a mean of -37 ps, and the spread follows the
stop's place in the frame. Separate starving lines for the stop path's replica stages,
so that a stop cannot kick the ring's PB and NB, did not reduce it (107 ps worst, a
schematic run at tt), and that change was not kept. The cause is still open.

**Mismatch moves the lock point.** With the five fixed seeds the mean re-injection step
ranges from -180 ps to +92 ps, and at two seeds codes late in the frame read one high.
The loop nulls the reference tap against the phase 3 tap at the detector, so every
mismatch between those two minimum-size paths, the detector's input gates and the
pump's source and sink copies (0.42 um devices in vtoi) becomes a static phase error.
These devices must grow before the mismatch rows can close.

**Equalizers on both branches slowed the ring by 13 %.** Equalizing the internal nodes of
both branches of every stage loaded each phase node, of about 10 fF, with a channel and
two more nodes, and the top frequency at ss_cold fell from 456 MHz to 396 MHz. Only the
ring branch now carries equalizers, off in ring mode, because the reference branch's
window closes at crossing 69 or later, when the node that it connects sits at the
output's own level. With them the injected edge is 28.5 ps early at tt (``cell1``),
against 66.7 ps without, still outside the 10 ps budget.

**REF's falling edge still moved the ring through the starving lines.** With the mux's
reference inputs gated by the window (Q or HOLD), REF's fall no longer reached cell 1,
but it still switched the first replica stage and the detector's copies mid-frame, whose
current steps kicked the shared PB and NB and moved ring edges by 23 ps at tt with the
duty cycle. RC-filtered copies of PB and NB (about 9 kohm and 0.3 pF) for the replica
stages brought this to 15 ps at tt, but it is 76 ps at ff_hot (``cell1``,
``ring_duty_shift_ps``), because the filter slows the charge without removing it. The
injected edge itself moves by 1.3 ps or less between duty cycles of 30 % and 70 %.

**The cell 1 bench was trimmed on the launch frame.** Setting the reference period from
the launch frame left the ring's own eighth edge 87 ps off the reference edge. The bench
now takes the period from eight free ring periods.

**The select edge came too late.** The select was first made with a tap gate, two NOR
gates and an inverter after the phase 5 tap, which put the select edge only 120 ps
ahead of the injected edge. One AOI21 gate with the tap on its fastest input and an
inverter now make the select.

**The parked ring clocked the counters after reset.** With the keepers on the starved
rails, no stage output was held while PB and NB were off, and when enable rose with
the reference high the settling ring clocked counter A before the launching edge. Both
outputs of every stage are now clamped in power-down, and the counters are held clear
until the launching reference edge (``hold``).

**The stop clock landed early among the tap crossings.** At tt the stop clock reached the
arbiters 165 ps ahead of its place among the tap crossings, of which the arbiter's own
aperture (the decision follows the clock by about 97 ps) took back only part. Two
inverters ahead of the stop path's replica stages now centre the codes. Both the
inverters and the aperture scale with gate delay over the corners.

Control and pump
----------------

**Mirror copies of other widths carried other currents.** A first new vtoi copied NCP into
PB with an 8/0.5 device against a 1/0.5 diode, and PB carried 2.3 times the NB current,
because devices of other widths fall into other model bins. Every copy is now a repeated
unit of one size.

**The transconductor ran out of headroom.** The p mirror diode needed 1.0 V to 1.1 V of Vsg,
which put the transconductor in triode and capped the control current near 30 uA at tt.
The mirror now uses low-threshold p devices and the transconductor works into that diode
(PG) rather than into PB, which eight n units sink, so PB can come down to about 0.2 V
at ss_cold.

**The ring ran at 886 MHz at ff_hot.** With a linear transconductor the ring passed the
800 MHz limit with VCTRL at VDD. A limiter from the bias in series with the degeneration
brings it to 792 MHz (``ring_range``). It is a soft limit, so it also lowers K8 near the
ss_cold lock, where the loop gain is about 0.08 (hand, from ``ring_range`` and ``pump``).

**The low-threshold mirror leaked in power-down.** Its units leaked 0.69 uA at ff_hot into
the clamped NB. They now sit on their own rail, cut while EN is low, and vtoi leaks
43 nA (a design-time deck, not a project bench).

**The pump sources lost headroom at the top.** At VDD - 0.4 V the p sources left
saturation and the source to sink ratio fell to 0.83 at tt. With the current limit it is
0.979 at tt but 0.924 at ff_hot.

**The pump buffer had 136 mV of offset at the top.** Standard-threshold p loads left the n
pair's drain at 0.8 V with its gate at 1.4 V. Low-threshold loads and p pair, with longer
devices, bring the static offset to 13 mV at tt, and the switching error to 21 mV at tt
and 35 mV at ff_hot at VDD - 0.4 V (``cp_buffer``).

**The detector's reset loop overlapped UP and DN for 477 ps.** A seven-gate reset loop is
now one OAI gate on UB and DB, which gives 194 ps at tt, still above 150 ps. A direct
pull-up of UB from the reset was slower, because it fights the n path until UA falls.

**The pump rows, a first attempt that was not landed.** Timed in a work deck, the 191 ps
overlap at tt is the reset gate (85 ps), UA falling (32 ps), UB rising (68 ps) and an
output asymmetry (11 ps); at ss_cold the same four are 127, 50, 102 and 31 ps. An
operating-point sweep put each 3/3 p source unit at 0.29 V, against the 0.26 V that it
needs at tt and 0.35 V at ff_hot, and the 1 um up switch took another 0.11 V, which is
the ratio's loss at the top of the range. The buffer's tracking error at the top of the
range at ff_hot is a static offset of about 22 mV, from the low gain of its two simple
stages, and about 13 mV from each 250 ps pump pulse on its 1 pF node. A first cut with a
6/3 p unit and a 2 um up switch, detector outputs driven from a separate reset gate, and
a 3 pF buffer node with six pump units a tail met the pump ratio (0.977 to 0.984) and
gave an overlap of 131.1, 172.0 and 108.7 ps and a tracking error of 12.1, 10.9 and
18.9 mV at tt, ss_cold and ff_hot (signoff sim of the pump and cp_buffer benches,
2026-12-23). With it the closed loop at tt gave 58 of 64 codes, a re-injection step of
249.7 ps, a select rise margin of -54.2 ps, 31 settle cycles and a loop gain of 0.053
(signoff sim of convert and settle at tt, 2026-12-23), so it was not landed. Which of the
three changes moves the lock was not found. The first cut is kept on the branch
``wip/pump-first-cut`` and the ratio change alone, not yet run in the closed loop, on
``wip/pump-ratio-only``.

**A free-running ring stayed parked.** In the block benches the retime flip-flop came up
with Q high, so SEL followed W and froze the ring. The benches set Q and its latch nodes
low and launch the ring with a HOLD pulse.

**Acquisition from VDD is slow at ss_cold.** In power-down the filter is pulled to VDD,
and at ss_cold the ring gains little frequency above the locked voltage (1.085 V),
because the V-to-I stage runs out of headroom there. Each frame then gives only about
2 ns of DN, and VCTRL needs more than 1.2 us to come down, longer than the 48-period
hold-off. The start-up row fails at ss_cold until the top of the control range is
steeper or the filter starts nearer its locked voltage.

**The loop overshoots at ff_hot.** The pump share was raised from 0.63 to 0.95 of the
control current to speed up acquisition, and at ff_hot the loop now changes sign twice
while settling from 30 mV.

**The V-to-I stage saturated.** A 38 kohm degeneration resistor with a small p diode
left no drain headroom, and the control current stopped at 16 uA at tt, short of the
current that the ring needs at ss_cold. The resistor is now 15 kohm.

**The pump source and sink currents differed.** The two copies of the control current
were scaled by width on one side and by length on the other, 0.42 against 0.7. Both
are now the same share of the control current.

**The PFD leaked 0.26 uA at ff_hot.** About fifty minimum devices of 0.15 um leaked in
power-down. At 0.18 um the leakage is 16 nA with at most 27 ps of output skew.

**The PFD outputs were skewed at ss_cold.** UP fell 37 ps after UPB rose, so both
steering switches were off for that time. The pass gate on the UPB side was widened,
which leaves 16 ps.

**One input pair could not follow VCTRL.** The pump buffer must follow VCTRL from
0.4 V to VDD minus 0.4 V at 1.62 V. N and p input pairs now work in parallel.

**The bias current was 28 % high.** The first resistor of the beta multiplier was too
short. A length of 30 um gives 5.0 uA at tt.

Bias
----

**The bias settled with the supply ramp rather than with its start-up.** Timed from the
supply's 1.62 V crossing of a 10 us ramp, the bias current settled 1221 ns later at
ff_hot (``bias_start``), because the beta multiplier with 1 um devices gained 8 % from
1.62 V to 1.98 V and only reached its 2 % band near the end of the ramp. Longer p
devices alone changed almost nothing, since the degenerated n side set the supply
sensitivity. The n devices of the multiplier are now 8/4 and the p mirror 8/2, which
brings the gain from 1.62 V to 1.98 V to about 3 %, and a p copy of the core current
into a 2/1 diode makes NBIAS, so the converter's 2/1 mirrors keep their ratio. The ramp
now settles 801 ns after the 1.62 V crossing at ff_hot and within 54 ns at tt. The
mismatch spread of the current fell from 0.56 uA to 0.16 uA (sigma, five seeds at tt).

**A supply ramp left the longer bias in a low-current state.** With the start-up latch
sensing NBIAS, the kick ended as soon as the output copy carried a little current, while
the core, too slow to follow at the low supply of the ramp, stayed at NCORE = 0.32 V and
0.1 uA. The sense devices now watch the core's own gate (NCORE), so the kick lasts until
the core itself conducts.

**A strong kick overshot and slowed the start.** A 1/0.5 kick device and 16/4 p devices
drove the current to 39 uA, from which it decayed over 300 ns on the large gates. The
kick device is back at 0.42/1 and the p devices at 8/2, which gives 148 ns to 175 ns
from enable at the three corners.

**The bias bench passed with a dead bias.** Settling was judged in a band around the
run's own final value, so a bias that never started (the start-up device left out)
still printed a short settling time. A final current below half the designed 5 uA now
returns the whole window as the settling time, and the planted fault
``tests/faults/bias_no_startup.patch`` shows it: with the start-up device left out,
``bias_start`` prints 2200 ns at tt, 1300 ns at ss_cold and 3018 ns at ff_hot, and a
current of 0 uA.

Layout
------

**The drawn core is too slow to lock.** ``layout/mdll_core.tcl`` draws the leaf cells
and the core from the kit's generators. The core stacks three rows: cells 1 and 2 above,
the tap row with the select, its flip-flop, the tap buffers and the second-level gates in
the middle, and cells 4 and 3 below, each ring row with a dummy at both ends. Cells 2 and
3 are mirrored, so the phase pins of every cell meet in the middle, and the rows are
joined on met2 bands that lie over the nfet rows. Each phase node carries 19.5 fF to
22.8 fF of wiring (15.2 % spread), against 42 fF in the earlier single row over a
channel, where each phase wire was lengthened to 95.5 um between VSS shields. Of the
new figure, about 13 fF to 15 fF lies inside the two delay cells on the node (9.5 fF to
11.3 fF on the driver's output channel wiring, 3.5 fF to 4.0 fF on the receiver's input),
5.5 fF to 7.7 fF on the band and its verticals, and 1.4 fF in the tap buffer. The extracted
ring runs at 200.9 MHz at tt, 139.5 MHz at ss_cold and 260.0 MHz at ff_hot with VCTRL at
VDD - 0.4 V (``signoff run signoff/mdll_core.toml`` of 2026-12-23), against the 500 MHz
of core_ring_high, so the drawn core is not yet in the sign-off configuration.

A single ring row was tried with these leaf cells (at an earlier device order of the
delay cell) and gave band wires of 48 um to 76 um, against 20 um to 39 um for the stacked
rows, because two of the four links of a ring in one row must pass over a whole cell. The remaining load is mostly the delay
cell's own routing channel (22 tracks), which every phase vertical crosses. Shared
diffusion on the output nodes and a shorter channel, or ring devices sized for the drawn
load, are needed. TAP5 carries 12.6 fF against 4.2 fF to 8.3 fF on the other taps,
because the select sits next to cell 1.

**A Tcl procedure named snap broke the device generator.** It replaced Magic's own
``snap`` command, which the generator calls, and nothing was drawn. It is now
``on_grid``.

**A failed draw left the previous GDS behind.** Magic exits 0 on a script error, so the
checks passed stale files. The script deletes its GDS files first and exits 1 on any
error.

**Small metal pieces broke the minimum area rules.** A gate tied to its rail leaves the
generator's gate contact pad alone (met1.6), and short port stubs of the select were
too small on metal 3. The pad is extended by 0.12 um and 0.3 um more room is left below
the select's lowest track.

**Vias and verticals broke enclosure and spacing rules.** Metal 3 pads around via2 at the
VDD strap are now 0.38 um, and the verticals are drawn as wide as the pads, which removes
0.1 um notches between adjacent tracks.

**Shared guard rings got contacts twice.** Neighbours that share a ring side both drew
contacts on it at different heights (licon.2). Only the right-hand device of a row keeps
contacts there.

Power-down
----------

**Power-down current was 2.5 uA at ff_hot.** Static gates of 0.15 um (tap buffers,
arbiters, the stop tree and the reference path) leaked through short channels. They
are now 0.18 um long, which leaves 0.12 uA. The ring cells keep 0.15 um because their
starving devices cut the leakage path.

Logic
-----

**The logic misses 400 MHz at the slow Liberty corner.** The stock OpenROAD flow
(``tclsh scripts/flow.tcl``, 2026-12-23) routes the logic on sky130hd with no violation
and 0.141 ns of hold slack, but with the 5 % derate the setup slack is -1.891 ns at
ss_100C_1v60 (+0.592 ns at ff_n40C_1v95). The decode from the held arbiter word through
the majority filter and the encoder into ``code_age``, ``valid`` and ``code`` takes about
4 ns against the 2.5 ns ring period. Counter A reaches the stop capture 0.72 ns late,
because the CK_A tree is 0.31 ns longer than the stop tree and the flow buffered the
heavily loaded count. HOLD reaches its port 0.71 ns late and CODE 0.57 ns late.

**The decode moved ahead of the held copy.** To take the 4 ns decode out of one ring
period, the arbiter word is now decoded (majority filter, the three fine bits, one edge in
a half, a half without an edge) before the copy that the decode reads, the same-frame
compare of each captured count is registered beside the held capture, the wrap and the
hold-off flags are registered a cycle ahead, and counter A has a light copy that only the
stop capture reads. The flow run of 2026-12-23 03:47 UTC gives -0.639 ns of setup slack
at ss_100C_1v60 (from -1.891 ns), 0.114 ns of hold slack and no route violation. What
still misses is the output budget, because CODE and VALID leave their registers about
1.9 ns after the CK_A edge at the port (0.74 ns of clock tree, 0.84 ns of clock-to-Q and
0.25 ns of output buffer) against half a ring period, HOLD misses its budget by 0.46 ns,
and counter A's copy reaches the stop capture 0.21 ns late. tests/run_logic.tcl and the
logic benches give the same results as before the change.

**Counter A's copy had no reset.** The first cut of the copy had no reset, to shorten its
clock-to-Q, and was cleared by ck_a edges while HOLD was high (-0.588 ns of setup slack in
the flow run of 03:20 UTC). The logic benches passed, because the model's parked ring
clocks ck_a on every reference edge, but the restart run at tt (signoff sim of 2026-12-23)
read three codes of its first start with the coarse bits unknown and VALID high
(valid_wrong 3, codes 61, 30 and 63, all read from counter A). The copy now has the
reset of the rest of the logic. Why the transistor run gave counter A no clearing edge
before the launch was not found.

**No coarse split fits 0.7 ns of clock-tree skew.** Each counter is read in a window of
four crossings (1.25 ns), and the spread of clock-to-Q plus setup or hold between the
slow and fast corners of sky130_fd_sc_hd (0.771 ns plus 0.281 ns at ss_100C_1v60,
0.209 ns less 0.021 ns at ff_n40C_1v95) already takes 0.82 ns of it. The split is now B
for f of 0 to 3 and A for f of 4 to 7, which reads every code right for a counter tree
between 0.23 ns earlier and 0.20 ns later than the stop tree. The testbench cases beyond
that (counter trees 0.7 ns late at the slow corner, the stop tree 0.7 ns late at the
fast corner) are kept as listed misses, and the flow's delay constraints must hold the
skew inside the window.

**Counter B missed its first step at the slow corner.** Released from the launching
edge, B needed 0.77 ns of clock-to-Q and 0.69 ns of removal time against 1.25 ns to its
first edge at crossing 4. B is now released at the falling reference edge that arms the
launch, and the parked ring gives phase 3 no rising edge in between.

**The code latency has a floor.** A two-flop synchroniser, a registered decode and two
clock-to-Q delays give 9.32 ns plus the stop tree at the slow corner, so the stop clock's
insertion delay must stay under 0.68 ns for CODE to settle within 10 ns. A stop tree of
0.7 ns gives 10.015 ns in the testbench and stays as a listed miss.

**The majority filter misreads one bubble position.** A single low bubble two taps
before the transition reads one code low. The testbench's bubble is three taps before
it, as in the first cut, and the case is noted here rather than fixed.

**Icarus 13 limits.** It stops with a segmentation fault on a queue passed as a task
argument, cannot bind a parameter inside a ``{...}`` queue literal (``'{...}`` works),
and reads the arguments of a forked task after the parent has moved on, so the
testbench runs its checks in line.

**TC fell on the edge that samples it.** With TC launched by counter B, it falls on the
same CK_B edge at which the retime flip-flop samples it, and in co-simulation the bridge
delays alone (about 45 ps) separated the two. The d_cosim output delay is now 200 ps,
the fast corner's clock-to-Q of dfxtp_1, which is the case that threatens hold.

**A 64-period hold-off left little room in the start-up bench.** The loop locks from a
filter at VDD in about 400 ns at tt, so VALID is now held low for 48 reference periods
(0.96 us), which keeps the first valid code well inside 2 us and shortens the bench.

Simulation
----------

**The Icarus shim reported a time reversal.** Near the end of the start-up run at
ss_cold, ngspice rejected a step after the logic had already advanced, and the shim
printed 'time reversal (2.344149e-06->2.344143e-06)'. The shim tolerates a step back of
one Verilog tick, which was 1 ps. The logic now runs at a 10 ps precision. A 10 ps
limit on the analog step was tried too, but with it the power-down and start-up runs
stopped with 'timestep too small' at the third reference edge (45 ns) while EN was low,
so those two benches kept a 20 ps step until the cause was found in the bridge's delay
('Timestep too small at reference edges' below).

**Run time profile.** A 50 ns open-loop run of the whole converter at tt (the first cut's
``open_loop`` deck with ``tran 10p 50n``, measured with ``rusage all`` on a loaded
machine) took 98 s for 5190 timepoints and 16677 iterations: 62 s loading the devices,
13 s factoring and 6 s solving. The default step limit of ``tran 10p`` (10 ps) set the
timepoints, and ngspice had cut the truncation tolerance to 1 because of the XSPICE
bridges. With ``xtrtol=7``, KLU and a 20 ps step limit the same run took 41 s for 2580
timepoints and moved no ring period by more than 1 ps, so the benches use these
settings. A 50 ps limit took 30 s but moved periods by up to 20 ps, trapezoidal
integration saved only 10 %, and neither is used.

**The lock search missed by tens of millivolts.** The first frame of an open-loop run with
the logic still carries the ring's start-up, and its periods ranged over 180 ps. The search
now runs the analog converter alone with the logic's pins held, the ring free, and the
period taken after 15 ns, with secant steps in frequency, and then runs the closed loop
for five frames from that estimate. The mean control voltage over the last two frames is
the lock. On the first cut at tt the closed loop settled 2.5 mV to 3 mV above the
open-loop estimate, and the convert run's stop frames then settled 0.1 mV to 0.2 mV from
the lock (``lock_error_mv``).

**The ss_cold conversion stops with 'timestep too small'.** With gear integration the
closed-loop convert run at ss_cold stopped at 1.33 us on the reference source's branch.
The source drove 50 ohm straight onto a gate of a few femtofarads. Every bench now puts
0.5 pF of pad and protection capacitance on REF and STOP, which moved no open-loop ring
period by more than 0.3 ps at tt.

**The open-loop lock search ran out of ring cycles.** At ss_cold and at three seeds the
ring ran below 250 MHz at 0.75 V and gave only seven rising edges in the 36 ns window,
one short of the six periods that the search averages. The two runs are now at 0.8 V
and 1.1 V and last 50 ns.

**d_cosim does not come back after a reset.** A deck that ran open-loop transients
first and then reset the circuit for the closed-loop run lost its co-simulation
('mismatched XSPICE/co-simulator input counts: 14/0') and the logic stood still. The
lock search and the closed-loop runs are now separate ngspice processes started by
``benches/lock_run.tcl``.


**Trapezoidal integration stopped at a reference edge.** With d_cosim events near a
source breakpoint, ngspice stopped with 'timestep too small', and the runs were moved to
gear integration. The cause is in the next note; the benches now use trapezoidal
integration again.

**Timestep too small at reference edges.** With the logic bridge's output delay at
200 ps, these runs stopped with 'timestep too small' and a timestep near 1e-23 s: the
126 ns closed-loop deck of the integration study (below) at tt with a 10 ps cap under
both gear and trapezoidal integration, and with trapezoidal integration and no cap, all at
45.0 ns, where the third reference edge starts; the start-up bench at tt with trapezoidal
integration and a 15 ps cap at 205 ns, also where a reference edge starts; and the same
closed-loop deck under gear with a 2.5 ps cap at 123.1 ns. Each time ngspice named the
internal source node of one tail device of the pump's buffer. A step of 1e-23 s points to
two breakpoints that nearly coincide rather than to a circuit that cannot converge: 200 ps
is a whole number of every step cap and of the 20 ns reference period, so a logic output
scheduled 200 ps after a capped time point can fall within rounding of a source's
breakpoint. With the delay at 201.2345 ps the three 126 ns runs that had stopped at 45 ns
(gear and trapezoidal with a 10 ps cap, trapezoidal without one) ran to their end
(work runs of 2026-12-22 with the study's deck). This was not traced inside ngspice; the
odd delay is kept in every deck that runs the logic.

**The pump buffer bench stopped under trapezoidal integration.** In the clean-clone run at
commit 1c1265c, cp_buffer's transient at ff_hot stopped with 'timestep too small' (step
1.25e-23 s) at 65 ns, where its reference source's edge starts; that deck runs no logic, so
the bridge delay is not the cause there. Its transient now runs with gear, the setting that
gave its figures before, and ``signoff sim`` of cp_buffer at the three corners
(2026-12-22) reproduced them (tracking 21.4 mV, 18.3 mV and 35.0 mV). The cause under
trapezoidal integration is not found; this is a special case on top of the shared setting.

**Integration error in the re-injection step.** The benches ran with gear integration and
a 20 ps step cap, chosen on open-loop ring periods, which it moved by 1 ps at most. The
closed loop is more sensitive: the pump's charge per frame comes from UP and DN pulses a
few tens of picoseconds wide, and the step at cell 1 is a difference of edges. The
integration study (``make integration``, ``benches/integration.tcl``: the settle deck cut
to six frames at tt from VCTRL = 0.715 V, one run per setting) gave these re-injection
steps for the four frames after the ring's first eight cycles:

.. list-table:: Integration study, ``make integration`` of 2026-12-22 (schematic, tt, eight runs side by side)
   :header-rows: 1

   * - Setting
     - Analysis time
     - Time points
     - Steps, frames 1 to 4
     - Last frame VCTRL
     - Worst step difference
   * - gear, 2.5 ps (reference)
     - 351 s
     - 50772
     - 264.9, 76.5, -6.3, -2.1 ps
     - 712.80 mV
     - 0
   * - gear, 20 ps (former)
     - 78 s
     - 6569
     - 242.4, 54.9, -24.1, -17.0 ps
     - 713.27 mV
     - 22.5 ps
   * - gear, 15 ps
     - 101 s
     - 8670
     - 252.0, 64.0, -16.5, -10.1 ps
     - 713.08 mV
     - 12.9 ps
   * - gear, 10 ps
     - 131 s
     - 12868
     - 259.3, 71.3, -10.7, -5.9 ps
     - 712.93 mV
     - 5.6 ps
   * - trapezoidal, 20 ps
     - 72 s
     - 6548
     - 258.4, 70.6, -11.6, -6.0 ps
     - 712.92 mV
     - 6.5 ps
   * - trapezoidal, 15 ps
     - 92 s
     - 8685
     - 262.2, 73.5, -8.6, -4.4 ps
     - 712.87 mV
     - 3.1 ps
   * - trapezoidal, 12.5 ps (now)
     - 105 s
     - 10344
     - 263.2, 74.6, -7.8, -3.7 ps
     - 712.84 mV
     - 1.9 ps
   * - trapezoidal, 10 ps
     - 137 s
     - 12868
     - 263.9, 75.5, -7.4, -3.0 ps
     - 712.81 mV
     - 1.1 ps

The first two frames still carry the launch from 0.715 V; the last two are near lock.

Gear with a 20 ps cap made the settled steps 15 ps to 23 ps more negative than the
reference, so the convert and settle figures of the clean-clone run at commit f76ed60 were
biased by that much (at tt that run gave a worst step of 38.7 ps, and a convert run of the
same circuit at tt with trapezoidal integration and a 15 ps cap, a work run of 2026-12-22,
gave 80.8 ps). The benches now use trapezoidal
integration with a 12.5 ps cap, the largest cap of the study that stayed within 2 ps of
the reference; it costs 35 % more CPU time than the former setting. Tighter tolerances do
not buy time back: with trapezoidal integration and a 15 ps cap, reltol of 2e-3 or 3e-3 and
vntol of 1e-4 gave the same 8639 time points and no less CPU time (work runs of 2026-12-22),
because the cap, not the tolerances, sets the time points. The cell 1 figures quoted
above came from gear with a 20 ps cap; ``make cell1`` at tt alone with the new setting
(2026-12-22) gives the injected edges 10.9 ps (rise) and 27.0 ps (fall) early, against
the 10 ps of cell 1's budget, a detector offset of -21.0 ps, and ring edges moved by up to
20.6 ps by the reference's duty cycle and 23.7 ps by one stop.

**The bench could not break the buffer loop.** The buffer's feedback input and its
output were one net inside ``charge_pump``. The pump is now a wrapper around a private
core with the feedback input as a port, and cp_buffer drives that port.

Timed model
-----------

The timed real-number model (``model/tdc_model.sv``) drives the same ``rtl/tdc_logic.sv``
as the transistors. Its ring crossings come from eight stage delays and the re-injection
step, its stop from the arbiters' sampling instants, and its logic clocks from measured
tap-gate delays. The model bench and the convert bench take these from their own block
runs: the last closed-loop pass of the lock search (three frames with the loop settled,
the differential crossings of the tap pairs against the REF pin) and the arbiter search
through the stop path. The convert bench never reads its own convert run for the model.

Work runs of the model bench of 2026-12-23 (schematic block runs) gave DNL 0.125 LSB,
0.063 LSB and 0.125 LSB and INL 0.178 LSB, 0.120 LSB and 0.146 LSB at tt, ss_cold and
ff_hot. The stage delays alternate between the rising and falling halves of the ring
(332 ps and 294 ps at tt), and the model's transfer sits 0.01 LSB early at tt, 0.31 LSB
early at ss_cold and 0.48 LSB late at ff_hot, where the code centres then lie near the
model's code edges. The sweep's resolution is 1/16 LSB, so DNL reads in steps of
0.0625 LSB.

**The model's driver rejected measured parameters.** It compared its launching reference
edge with the expected time by exact equality of reals, which a parameter set of measured
delays failed by rounding. The edge is now compared within 1 fs.

**The block run lost crossing 0 at two seeds.** The clean-clone CI run of 2026-12-23 at
commit 2242f39 stopped the convert and model benches at seeds 2 and 5 with 'crossing 0 is
phase 0, expected 7'. Each frame was opened at the reference edge at the mux, but crossing
0 is the ring's own phase 7 edge, which meets that edge and comes up to 212 ps before it
at seed 2 (and 120 ps to 224 ps after it at the corners). Each frame now opens just ahead
of the phase 7 crossing nearest the reference edge (``meas::frame_starts``). Read again
from that run's own records, the lock search's last frames give the same parameters at
tt and ff_hot as before and a full set at seeds 2 and 5. The benches themselves were not
rerun at those seeds after the change.

**Seed 5 misses codes after the third lock pass.** In the clean-clone CI run at commit
174165a the convert bench at seed 5 read 59 of 64 codes (0:62, 33:32, 2:1, 35:34, 39:40),
with a select rise margin of -36.0 ps and a re-injection step of 284.4 ps, where the run
at 1c1265c with two lock passes gave 64 codes and 90.8 ps. The third pass moved VCTRL from
0.6317 V to 0.6401 V and its last frames still drifted by 3 mV, so the block run's
crossing 0 moved by about 180 ps over the three frames that the model takes, and the
model agreed at one centre. The convert run itself ended 0.76 mV from its settled
voltage. The cause of the select margin at this seed is not found yet.

**A planted fault must move the model.** A first patch wrote phase 5's
tap buffer out device by device with a wider first stage. With only the n device tenfold
(4.2 um) the model's DNL at tt rose from 0.125 LSB to 0.44 LSB, inside the 0.5 LSB limit;
with both devices tenfold the extra load on the ring node stopped the lock search at
ss_cold, where the ring already locks near its top speed. A second patch typed phase 2's
tap buffer output stage l=1.8 for l=0.18. Tap 2 then crosses out of its place in the
phase order at all three corners, the block run stops ('crossing 3 is phase 3, expected
2' at tt and ss_cold), and the rows dnl and inl give no figure. signoff counts a row
without a figure as no failure, so the clean-clone CI run at commit 2242f39 failed the
fault check. At l=0.54 the DNL was 0.4375 LSB at tt and 0.5 LSB at ss_cold, inside the
limit (signoff sim of the model bench on a patched copy, 2026-12-23). Read again with the
frame starts above, that run's records give tap 2 late by about 90 ps at ff_hot, 100 ps
at tt and 150 ps at ss_cold, so a length near l=0.8 would move it late enough at every
corner while keeping the order. The typo l=0.8 for l=0.18 keeps tap 2 in its place and
gives a DNL of 0.75 LSB at tt, 0.9375 LSB at ss_cold and 0.5625 LSB at ff_hot (signoff
sim of the model bench on a patched copy, 2026-12-23), so it is the planted model fault
``tests/faults/tap_buffer_typo.patch`` of ``signoff/tdc.toml``. Its ff_hot figure is
one step of the 1/16 LSB sweep above the limit.

**The transfer offset moves with the corners.** Against 0.01 LSB early at tt, the model's
transfer sits 0.31 LSB early at ss_cold and 0.48 LSB late at ff_hot (model bench,
schematic, clean-clone CI run at commit 174165a, the same in the work runs at f90b289),
so at ff_hot the code centres lie 0.02 LSB from the model's code edges and the model
agrees at 39 centres. The sampling instant less crossing 0 goes from -109 ps at ff_hot to
+125 ps at ss_cold. Block decks and the arbiter search split it as follows:

.. list-table::
   :header-rows: 1

   * - Term (ps)
     - ff_hot
     - tt
     - ss_cold
   * - arbiter clock to sampling instant
     - 42.2
     - 69.6
     - 137.7
   * - stop clock less the detector reference, with the CKA gate
     - -55.6
     - -31.7
     - 19.1
   * - detector reference less CKA (loop error)
     - -95.2
     - 11.1
     - -31.4
   * - sampling instant less crossing 0
     - -108.7
     - 49.0
     - 125.4

Nothing in the reference path copies the arbiter's clock to sampling delay (96 ps of the
spread). Another 75 ps comes from the stop tree taking the rising replica-stage output
through its tap buffer (142 ps slower at ss_cold than at ff_hot) while the detector takes
the falling one (76 ps slower). A first cut launched the reference replica stages from a
clocked arbiter copy in ``ref_path`` and gave the stop path a third replica stage. The
model bench then gave -0.025 LSB at tt and -0.036 LSB at ss_cold, but at ff_hot the lock
search did not settle (VCTRL still moving after three passes, the detector error swinging
from +670 ps to -228 ps in the first pass) and the bench gave no figure (signoff sim of
the model bench, 2026-12-23). The convert bench was not run with it. The cause at ff_hot
is not found, and the first cut is kept on the branch ``wip/stop-path-offset``.

Jitter and matching estimates
-----------------------------

**Jitter.** ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter row is an estimate from ``.noise`` (bench ``jitter``): one
delay stage with its real loads, biased at its switching point at the control voltage
for 400 MHz, its output noise integrated from 1.2 MHz (the loop's bandwidth at the
lowest loop gain of the budget) to the stage's own bandwidth, divided by the output
slew, and accumulated over 64 transitions as uncorrelated noise. Work runs of
2026-12-23 (schematic) gave 0.040 LSB at tt, 0.014 LSB at ss_cold and 0.094 LSB at
ff_hot against the stretch limit of 0.05 LSB. About 90 % of the in-band noise at tt and
ff_hot comes from the bias and the control stage, which every stage shares, so it is not
independent from one transition to the next, and the bench also prints a bound that adds
that part in step (0.31 LSB at tt). The kit's res_high_po model card says isnoisy=0, but
the resistors do make noise in ngspice 45 (a single 14 kohm resistor gave its thermal
15.2 nV/sqrt(Hz)), and the post fails when the bias resistors are silent.

**Arbiter sampling.** The arbiters' sampling instants are found by a successive
approximation of each data pair's crossing against its arbiter's decision through the
real stop path (``benches/arbiter_offset.sp``). Without mismatch the eight instants are
equal (1182.3 ps after the STOP pin at tt, 1579.2 ps at ss_cold, 962.4 ps at ff_hot);
with two fixed mismatch seeds at tt they spread over 18.8 ps and 18.4 ps, against the
10 ps arbiter share of the code budget (work runs of 2026-12-23). The tap buffers and
the arbiter input pairs are not yet sized for matching.

Crossings of the ranges
-----------------------

``make crossings`` of 2026-12-22 at commit f7657e2 (schematic, trapezoidal integration,
cp_buffer's transient on gear) ran each block's shortest bench once at the crossings of
the specification's ranges, outside CI: ss_hot_low (ss, 1.62 V, 85 C, R and C high),
ff_cold_high (ff, 1.98 V, 0 C, R and C low), ff_hot_low (ff, 1.62 V, 85 C, R and C low),
ff_rc_high (ff, 1.98 V, 85 C, R and C high) and ss_rc_low (ss, 1.62 V, 0 C, R and C
low). Figures against the rows of ``signoff/tdc.toml``; misses are in bold.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - ff_rc_high
     - ss_rc_low
   * - bias settling (at most 1000 ns)
     - 120.9 ns
     - 932.9 ns
     - 86.4 ns
     - 781.8 ns
     - 100.6 ns
   * - final bias current (2.5 to 10 uA)
     - 4.69 uA
     - 5.65 uA
     - 6.66 uA
     - 4.69 uA
     - 5.62 uA
   * - buffer phase margin (at least 60 degrees)
     - 88.7
     - 86.2
     - 87.3
     - 87.5
     - 88.0
   * - buffer tracking (at most 10 mV)
     - **22.0 mV**
     - **25.0 mV**
     - **34.2 mV**
     - **22.5 mV**
     - **28.7 mV**
   * - pump ratio (0.95 to 1.05)
     - 0.959 to 1.002
     - 0.964 to 1.003
     - **0.901** to 0.978
     - 0.973 to 1.004
     - **0.926** to 0.992
   * - UP and DN overlap (at most 150 ps)
     - **280.9 ps**
     - 131.2 ps
     - **195.5 ps**
     - 134.5 ps
     - **308.6 ps**
   * - ring at 0.4 V (at most 320 MHz)
     - 187.2 MHz
     - 140.3 MHz
     - 283.0 MHz
     - 160.4 MHz
     - 163.7 MHz
   * - ring at VDD - 0.4 V (at least 500 MHz)
     - **445.1 MHz**
     - 753.1 MHz
     - 624.1 MHz
     - 683.8 MHz
     - **446.0 MHz**
   * - ring at VDD (below 800 MHz)
     - 448.9 MHz
     - 757.8 MHz
     - 631.3 MHz
     - 687.8 MHz
     - 448.5 MHz
   * - locked VCTRL from the nearer rail (at least 0.4 V)
     - 0.765 V
     - 0.700 V
     - 0.571 V
     - 0.693 V
     - 0.764 V (rerun, see below)
   * - supply current with EN low (at most 2 uA)
     - 0.010 uA
     - 0.007 uA
     - 0.141 uA
     - 0.193 uA
     - 0.004 uA

The misses are those of the sign-off corners, larger at the crossings: the buffer's
tracking, the pump's overlap and its ratio at the low supply, and the ring's top at the
slow devices. At ss_rc_low the ring_range post stopped because the lock lay at 0.849 V,
outside the bracket of 0.895 V to 0.925 V that the deck had set by interpolating the
sweep, whose points lie 220 mV apart where the ring saturates. The deck now brackets the
lock a second time from the first bracket's two runs; rerun at ss_rc_low (``signoff sim
benches/crossings.toml ring_range --corner ss_rc_low``, 2026-12-22) it locks at 0.856 V
inside its bracket of 0.834 V to 0.864 V, and at tt, ss_cold and ff_hot the lock moved
by 0.3 mV at most. The other misses are not mended yet; ``range_crossings`` in
``signoff/pending`` lists them.

Run time
--------

The clean-clone CI run of 2026-12-22 at commit f76ed60 (gear, 20 ps cap) did not end within
CI's 120 minutes. It ran the converter benches bench by bench on eight cores: convert at
the three corners and five seeds took about 35 minutes, settle about 28 minutes, and
start-up had not finished 95 minutes after the start. A 150 ns start-up profile at tt
(schematic) gave 923 devices, 5004 equations, 7695 timepoints (all at the 20 ps step cap),
2.9 iterations a point and 73 % of the time in device evaluation.

Attempts to bring the whole run to 240 CPU minutes, each with its result:

1. KLU, ``xtrtol=7`` and a 20 ps cap (first cut): 2.4 times less CPU on an open-loop run,
   but the cap made the closed loop's re-injection steps 15 ps to 23 ps more negative
   (integration study above), so it gave way to trapezoidal integration with a 12.5 ps
   cap, which costs 35 % more CPU than it.
2. Benches listed longest first in ``signoff/tdc.toml``: signoff still ran the benches
   one after another in its own order (convert, settle, startup, the block benches,
   restart), so the order gained nothing. Lock search cut to two closed-loop passes of
   six frames (126 ns each): six of eight corners and seeds met the 0.5 mV exit at the
   second pass, and seed 5 then started 3.97 mV from its settled VCTRL
   (``lock_start_mismatch``, listed).
3. Looser tolerances (reltol 2e-3 and 3e-3, vntol 1e-4) with trapezoidal integration: the
   same 8639 time points in 126 ns and no less CPU, because the cap sets the time points.

The clean-clone CI run of 2026-12-22 at commit 1c1265c (trapezoidal, 12.5 ps cap, two
passes) ended in 83.8 minutes on eight cores with 488 CPU minutes of user time: convert
15 minutes, settle 22 (16 ngspice runs on eight cores while the two starts ran side by
side), startup 17 with the block benches alongside, and the 2.43 us restart run 26 minutes alone
at the end, with 3 more for its post script to read its record. The corners and seeds
simulate about 36.6 us in all, at about 0.7 s of CPU a simulated ns with eight runs side
by side. The row ``signoff_runtime`` stays in ``signoff/pending`` with these figures. What
is left to try: fewer, wider dummy devices (the 40 dummy arbiter loads in ``ref_path``
alone are 4 % of the devices) and a restart window ending a few frames after its first valid
code.

4. The posts' table reader checked every number through a procedure call, and
   ``value_at`` checked both whole lists on every call. The reader now parses each line
   as a list and checks each field once, and ``value_at`` checks only the samples that
   it reads (``read_table`` checks the time order once). The restart post read its
   43 MB record in 3 min 19 s and now in 2.1 s, the convert post at tt took 48 s and now
   33 s, with the same figures (posts rerun on the records of the clean-clone run at
   commit 263c950).

5. The restart run (2.43 us) is split into two benches, ``restart_ref_low`` (EN rising
   once with REF low, 1.18 us) and ``restart_ref_high`` (EN on for ten frames with REF
   low, off for three, on again with REF high, 1.47 us). signoff starts the benches of
   project rows only after every job of the locked rows has started, so in the
   clean-clone run at 174165a the restart started 80.6 minutes in and ran 22.3 minutes
   alone at the end. The two halves run side by side there. With the rest of the machine
   busy (signoff sim at tt, 2026-12-23) they took 14.0 and 17.7 minutes of analysis time
   and gave the same figures as the single run: no wrong valid code, first codes
   1046.5 ns after the enable with REF low and 1056.5 ns after the second enable with
   REF high (1086.8 ns in the single run, where the loop had locked before EN fell). The
   second start now follows a short first one, so the loop is powered down before it has
   locked. Power-down resets the logic and sets the loop filter to its power-down level,
   so the state at the second enable depends on the first start only through how far
   those have settled within the three frames. That was not checked on its own.
   The clean-clone CI run of 2026-12-23 at commit 381d0a8, with the two halves and the
   planted model fault, took 86.8 minutes on eight cores against 103.8 minutes at
   174165a: the halves started 62 minutes in and ended after 12.7 minutes, and the
   three faults took 11.3 minutes after the spec part.

6. The convert, settle and model jobs of one corner or seed each began with the same lock
   search (four open-loop runs, two or three closed-loop passes and the arbiter block run,
   about 530 s of analysis time at tt under load, in signoff sim runs of 2026-12-24), so a
   whole run made 24 searches. ``scripts/lock_share.tcl`` now lets the first of the three
   jobs to start claim the search and publish its result inside the sign-off run's folder;
   the other two wait for it. The result's key is an MD5 digest of the corner's variables,
   the kit header, the netlist without its comment lines, and the project's decks, scripts
   and logic image, so a planted fault's copy or another seed never takes it. The search
   now always records the taps and makes the model's parameters, which settle did not
   need before. At tt a model job that waited on another's search gave the same DNL, INL
   and offset (0.125, 0.180 and -0.008 LSB) as the one that ran it (work run of
   2026-12-24).
7. The enable benches (startup and the two restart benches) judge a first valid code in
   whole reference periods and codes at their centres, not the re-injection step, and
   now run with a 20 ps step cap (12.5 ps before; convert and settle keep 12.5 ps). With
   it, startup at tt and ff_hot gave the same first codes (1056.5 ns and 1046.2 ns), no
   wrong valid code, the same code in every frame from lock on (one wrong code during the
   acquisition at ff_hot read one higher) and VCTRL within 1 mV, in 1144 s and 1193 s of
   analysis time against 1603 s and 1628 s; restart_ref_low and restart_ref_high gave the
   same first codes (1046.5 ns and 1056.5 ns) and no wrong valid code (signoff sim runs of
   2026-12-24, the 20 ps runs with the clean-clone CI run alongside).
8. The start-up window ends 1.26 us after EN (62 frames with a stop, 1.42 us before). The
   latest first valid code over the corners and seeds was 1097.1 ns (run A), and codes
   at tt and ff_hot are right from about 430 ns after EN, so the window keeps at least
   eight frames after the first valid code.

9. signoff starts the benches of project rows only after every job of the locked rows has
   started, so the two restart benches, which only project rows read, ran at the end of
   every whole run with six of eight cores idle (12.7 minutes in run E). The startup bench
   is now a command bench (``benches/enable_run.tcl``) that runs the two restart decks
   beside its own start-up deck in its tt job without mismatch, each in its own folder with
   its own post script, and prints their figures as ``restart_ref_low_*`` and
   ``restart_ref_high_*``. On the records of the 20 ps runs of item 7 its posts gave the
   same figures as the separate benches.

The clean-clone CI run of 2026-12-24 at commit 10944c8, with items 6 to 9, took 75.9
minutes on eight cores and 503.6 CPU minutes of user time (115.7 minutes and 712 CPU
minutes in the clean-clone run of the session before at 596a683); its spec part took 61.9
minutes against 97.7, and the three faults 13.2. Eight lock searches ran and sixteen jobs
took their results. Its convert, settle and model figures are those of run A at every
corner and seed, and its start-up figures those of run A but at ss_cold, where the
shorter window holds 9 wrong valid codes against 17.

What is left sets a floor. The locked rows need, at each of three corners and five seeds,
the convert run (0.75 us), one lock search (about 0.4 us, open loop and closed), the two
settle starts (2 x 0.65 us) and the start-up run (1.31 us), about 30 us in all; the
restart decks add 2.65 us at tt and the model fault three searches. At about 0.7 s of CPU
a simulated ns with eight runs side by side that is about 400 CPU minutes before the
block benches, so ``signoff_runtime`` stays open until a simulated ns costs less or the
hold-off, which sets the start-up and restart windows, is shorter.
