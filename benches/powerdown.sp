powerdown, supply current with enable low and the reference and stop running
.include $ROOT/spice/select.spice
.include $ROOT/spice/mdll_core.spice
.include $ROOT/spice/tdc_analog.spice
.include $ROOT/spice/tdc.spice
* the bridge's output delay is off every grid of the benches: with 200 ps a logic event could land
* within 1e-23 s of a source breakpoint 200 ps after a step-capped time point, and ngspice then
* stopped with 'timestep too small' (doc/design_notes.rst, 'Timestep too small at reference edges')
.model tdc_logic_bridge_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/tdc_logic"] delay=201.2345p

vvdd vdd 0 {vdd}
ven en 0 0
vrst rst_n 0 0
vref ref_source 0 pulse(0 {vdd} 5n 0.625n 0.625n 9.375n 20n)
rref ref_source ref 50
vstop stop_source 0 pulse(0 {vdd} 12n 0.625n 0.625n 2n 20n)
rstop stop_source stop 50

* pad and protection capacitance of the two pins; 50 ohm straight onto a gate of a few fF
* made ngspice stop with 'timestep too small' on the source's branch at an edge
cpad_ref ref 0 0.5p
cpad_stop stop 0 0.5p
xtdc vdd 0 en rst_n ref stop code0 code1 code2 code3 code4 code5 valid tdc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vvdd) i(vref) i(vstop)
tran 20p 225n
rusage time
let supply = v(vdd)
let current = i(vvdd)
wrdata powerdown.txt supply current
.endc
.end
