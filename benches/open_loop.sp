open loop, the ring running free with the control voltage forced
vvdd vdd 0 {vdd}
ven en 0 {vdd}

* the analog converter with the logic's pins held: the select parked until 2 ns, the
* terminal count low so the ring then runs free, the detector cleared
vtc tc 0 0
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vclr clr 0 {vdd}
xana vdd 0 en 0 0 tc hold clr arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 cka ckb stopck refx vctrl
+ tdc_analog

* the retimed terminal count starts low, because with it high the select would hold the
* parked ring on the reference and no clock edge would come to clear it
.ic v(xana.q)=0

* pin loads of the logic, as in tdc_logic_bridge
carb0 arb0 0 1.68f
carb1 arb1 0 1.68f
carb2 arb2 0 1.68f
carb3 arb3 0 1.68f
carb4 arb4 0 1.68f
carb5 arb5 0 1.68f
carb6 arb6 0 1.68f
carb7 arb7 0 1.68f
ccka cka 0 1.79f
cckb ckb 0 1.79f
cstop stopck 0 1.79f
crefx refx 0 1.79f

* the control voltage is forced through 1 ohm
vforce force 0 {vforce}
rforce force vctrl 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xana.xcore.p0) v(vdd)
tran 10p 32n 0 12.5p
rusage time
let phase0 = v(xana.xcore.p0)
let supply = v(vdd)
wrdata open_loop.txt phase0 supply
.endc
.end
