startup, enable with the reference high and reset tied to enable
.param tstop=1.4725u
.include $ROOT/benches/include/startup_stop.inc
.include $ROOT/benches/include/startup_enable.inc
.include $ROOT/benches/include/startup_reset.inc
.include $ROOT/spice/select.spice
.include $ROOT/spice/mdll_core.spice
.include $ROOT/spice/tdc_analog.spice
.include $ROOT/spice/tdc.spice
.model tdc_logic_bridge_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/tdc_logic"] delay=200p
.include $ROOT/benches/include/enable_bench.inc
.end
