restart, enable on for ten frames with the reference low, off for three, on again with the reference high, reset held high
.param tstop=1.4687u
.include $ROOT/benches/include/restart_ref_high_stop.inc
.include $ROOT/benches/include/restart_ref_high_enable.inc
vrst rst_n 0 {vdd}
.include $ROOT/spice/select.spice
.include $ROOT/spice/mdll_core.spice
.include $ROOT/spice/tdc_analog.spice
.include $ROOT/spice/tdc.spice
* the bridge's output delay is off every grid of the benches: with 200 ps a logic event could land
* within 1e-23 s of a source breakpoint 200 ps after a step-capped time point, and ngspice then
* stopped with 'timestep too small' (doc/design_notes.rst, 'Timestep too small at reference edges')
.model tdc_logic_bridge_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/tdc_logic"] delay=201.2345p
.include $ROOT/benches/include/enable_bench.inc
.end
