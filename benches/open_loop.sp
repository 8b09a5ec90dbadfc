open loop, ring frequency with the control voltage forced
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdd})
vref ref_source 0 pulse(0 {vdd} 5n 0.625n 0.625n 9.375n 20n)
rref ref_source ref 50
rstop 0 stop 50
xtdc vdd 0 en rst_n ref stop code0 code1 code2 code3 code4 code5 valid tdc

* the control voltage is forced through 1 ohm
vforce force 0 {vforce}
rforce force xtdc.vctrl 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xtdc.xana.xcore.p0) v(vdd)
tran 10p 50n
let phase0 = v(xtdc.xana.xcore.p0)
let supply = v(vdd)
wrdata open_loop.txt phase0 supply
.endc
.end
