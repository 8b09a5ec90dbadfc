startup, enable with the reference high and reset tied to enable
.param tstop=1.3095u
.include $ROOT/benches/include/startup_stop.inc
.include $ROOT/benches/include/startup_enable.inc
.include $ROOT/benches/include/startup_reset.inc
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
