Design notes
============

Each note records a failure met while the first cut was designed, with its cause and
the fix that was made. Figures are from ``signoff sim`` runs of the schematic.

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

Power-down
----------

**Power-down current was 2.5 uA at ff_hot.** Static gates of 0.15 um (tap buffers,
arbiters, the stop tree and the reference path) leaked through short channels. They
are now 0.18 um long, which leaves 0.12 uA. The ring cells keep 0.15 um because their
starving devices cut the leakage path.

Logic
-----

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
so those two benches keep a 20 ps step.

**The ss_cold conversion stops with 'timestep too small'.** With gear integration the
closed-loop convert run at ss_cold stopped at 1.33 us on the reference source's branch,
so that corner gives no codes yet.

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
source breakpoint, ngspice stopped with 'timestep too small'. Every run now uses gear
integration (``[spice]`` in ``signoff/tdc.toml``).

**The bench could not break the buffer loop.** The buffer's feedback input and its
output were one net inside ``charge_pump``. The pump is now a wrapper around a private
core with the feedback input as a port, and cp_buffer drives that port.
