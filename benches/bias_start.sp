bias start-up from enable and from a supply ramp

* run 1 (ramp=0): steady supply, EN rises at 100 ns
* run 2 (ramp=1): supply ramps from 0 to vdd in 10 us with EN tied to it
.param ramp=0
.param tsup={1n + ramp*(10u - 1n)}
.param vstart={(1 - ramp)*vdd}
.param ten0={100n - ramp*(100n - 1p)}
.param ten1={100.1n + ramp*(10u - 100.1n)}

vsup vdd 0 pwl(0 {vstart} {tsup} {vdd})
ven en 0 pwl(0 0 {ten0} 0 {ten1} {vdd})

xdut vdd 0 en nbias pbias bias

* loads in the converter, six unit nmos gates on nbias
* the measured load has its drain at half the supply, the rest at the supply
emid mid 0 vdd 0 0.5
vmeas mid dmeas 0
xl1 dmeas nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire
cwn nbias 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas) v(en) v(vdd)
tran 0.5n 1.4u
rusage time
let ibias = i(vmeas)
let ven = v(en)
wrdata bias_start_en.txt ibias ven
alterparam ramp=1
reset
save i(vmeas) v(en) v(vdd)
tran 2n 11.2u
rusage time
let ibias = i(vmeas)
let vsup = v(vdd)
wrdata bias_start_ramp.txt ibias vsup
.endc
.end
