convert, a stop at each of the 64 code centres from the locked control voltage
.include $ROOT/benches/include/convert_stop.inc

* supply, enable and reset
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdd})

* reference and stop through 50 ohm, 0.5 ns from 10 to 90 %
vref ref_source 0 pulse(0 {vdd} 5n 0.625n 0.625n 9.375n 20n)
rref ref_source ref 50
rstop stop_source stop 50

* pad and protection capacitance of the two pins; 50 ohm straight onto a gate of a few fF
* made ngspice stop with 'timestep too small' on the source's branch at an edge
cpad_ref ref 0 0.5p
cpad_stop stop 0 0.5p

xtdc vdd 0 en rst_n ref stop code0 code1 code2 code3 code4 code5 valid tdc
cl0 code0 0 5f
cl1 code1 0 5f
cl2 code2 0 5f
cl3 code3 0 5f
cl4 code4 0 5f
cl5 code5 0 5f
clv valid 0 5f

.csparam tstop={tstop}

* start in reset at the locked control voltage
.ic v(xtdc.vctrl)={vstart} v(xtdc.arb0)=0 v(xtdc.arb1)=0 v(xtdc.arb2)=0 v(xtdc.arb3)=0
+ v(xtdc.arb4)=0 v(xtdc.arb5)=0 v(xtdc.arb6)=0 v(xtdc.arb7)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(vdd) i(vvdd)
+ v(xtdc.xana.xcore.p0) v(xtdc.xana.xcore.p1) v(xtdc.xana.xcore.p2) v(xtdc.xana.xcore.p3)
+ v(xtdc.xana.xcore.p4) v(xtdc.xana.xcore.p5) v(xtdc.xana.xcore.p6) v(xtdc.xana.xcore.p7)
+ v(xtdc.xana.refp) v(xtdc.xana.xcore.sel) v(xtdc.vctrl) v(ref) v(stop) v(xtdc.stopck)
+ v(xtdc.xana.tap0) v(xtdc.xana.tap1) v(xtdc.xana.tap2) v(xtdc.xana.tap3)
+ v(xtdc.xana.tap4) v(xtdc.xana.tap5) v(xtdc.xana.tap6) v(xtdc.xana.tap7)
tran 10p $&tstop 0 12.5p
rusage time
let supply = v(vdd)
let current = i(vvdd)
let phase0 = v(xtdc.xana.xcore.p0)
let phase1 = v(xtdc.xana.xcore.p1)
let phase2 = v(xtdc.xana.xcore.p2)
let phase3 = v(xtdc.xana.xcore.p3)
let phase4 = v(xtdc.xana.xcore.p4)
let phase5 = v(xtdc.xana.xcore.p5)
let phase6 = v(xtdc.xana.xcore.p6)
let phase7 = v(xtdc.xana.xcore.p7)
let refp = v(xtdc.xana.refp)
let sel = v(xtdc.xana.xcore.sel)
let vctrl = v(xtdc.vctrl)
let ref_pin = v(ref)
let stop_pin = v(stop)
let stop_clock = v(xtdc.stopck)
let tap0 = v(xtdc.xana.tap0)
let tap1 = v(xtdc.xana.tap1)
let tap2 = v(xtdc.xana.tap2)
let tap3 = v(xtdc.xana.tap3)
let tap4 = v(xtdc.xana.tap4)
let tap5 = v(xtdc.xana.tap5)
let tap6 = v(xtdc.xana.tap6)
let tap7 = v(xtdc.xana.tap7)
wrdata convert.txt code0 code1 code2 code3 code4 code5 valid supply current phase0 phase1 phase2 phase3
+ phase4 phase5 phase6 phase7 refp sel vctrl ref_pin stop_pin stop_clock tap0 tap1 tap2 tap3
+ tap4 tap5 tap6 tap7
.endc
.end
