startup, enable with the reference high and then with the reference low and reset held high
.include $ROOT/spice/select.spice
.include $ROOT/spice/mdll_core.spice
.include $ROOT/spice/tdc_analog.spice
.include $ROOT/spice/tdc.spice
.include $ROOT/benches/include/startup_stop.inc
.include $ROOT/benches/include/startup_enable.inc
.include $ROOT/benches/include/startup_reset.inc
.model tdc_logic_bridge_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/tdc_logic"] delay=10p

vvdd vdd 0 {vdd}

* reference and stop through 50 ohm, 0.5 ns from 10 to 90 %
vref ref_source 0 pulse(0 {vdd} 5n 0.625n 0.625n 9.375n 20n)
rref ref_source ref 50
rstop stop_source stop 50

xtdc vdd 0 en rst_n ref stop code0 code1 code2 code3 code4 code5 valid tdc
cl0 code0 0 5f
cl1 code1 0 5f
cl2 code2 0 5f
cl3 code3 0 5f
cl4 code4 0 5f
cl5 code5 0 5f
clv valid 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(vdd) v(en) v(xtdc.xana.nbias) v(xtdc.vctrl)
tran 20p 2.346u
let supply = v(vdd)
let enable = v(en)
let nbias = v(xtdc.xana.nbias)
let vctrl = v(xtdc.vctrl)
wrdata startup.txt code0 code1 code2 code3 code4 code5 valid supply enable nbias vctrl
.endc
.end
