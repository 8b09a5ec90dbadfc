ring core running free at the top of the pump's range
.include $ROOT/spice/select.spice
.include $ROOT/spice/mdll_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vtoi.spice
.include $ROOT/spice/charge_pump.spice
.include $ROOT/spice/arbiter.spice

vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
vsupv vddv 0 {vdd}
ven en 0 {vdd}
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

xbias vddb 0 en nbias pbias bias
xvtoi vddv 0 en vctrl nbias pb nb ncp pcp vtoi
* retime flip-flop starts with q low, so the ring runs free once hold falls
.ic v(q)=0
xcore vdd 0 en 0 vdd pb nb 0 hold tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 cka ckb q refen refenb mdll_core

* pump idle, on its own supply
xpump vdd 0 0 vdd 0 vdd ncp pcp vctrl charge_pump

* arbiters with their clock held low
xa0 vdd 0 0 tap0 tap4 a0 b0 arbiter
xa1 vdd 0 0 tap1 tap5 a1 b1 arbiter
xa2 vdd 0 0 tap2 tap6 a2 b2 arbiter
xa3 vdd 0 0 tap3 tap7 a3 b3 arbiter
xa4 vdd 0 0 tap4 tap0 a4 b4 arbiter
xa5 vdd 0 0 tap5 tap1 a5 b5 arbiter
xa6 vdd 0 0 tap6 tap2 a6 b6 arbiter
xa7 vdd 0 0 tap7 tap3 a7 b7 arbiter

* control voltage at the top of the pump's range, through 10 ohm
vforce force 0 {vdd - 0.4}
rforce force vctrl 10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)
tran 10p 45n 0 12.5p
rusage time
let supply = v(vdd)
let tap0 = v(tap0)
let tap1 = v(tap1)
let tap2 = v(tap2)
let tap3 = v(tap3)
let tap4 = v(tap4)
let tap5 = v(tap5)
let tap6 = v(tap6)
let tap7 = v(tap7)
wrdata core_ring.txt supply tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
.endc
.end
