cell 1 at re-injection, the ring at a forced control voltage near lock
.include $ROOT/spice/select.spice
.include $ROOT/spice/mdll_core.spice
.include $ROOT/spice/tdc_analog.spice

* control voltage near lock at each corner, and the reference period trimmed in the first run
* so that the ring's own eighth edge meets the reference edge at the mux
.param vforce={vdd < 1.7 ? 0.90 : (vdd > 1.9 ? 0.55 : 0.70)}
.param period=20n
.param stage={period/64}
.param launch=3n
.param path=1.2n
.param ramp=300p

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vforce force 0 {vforce}
vclr clr 0 {vdd}
vlow low 0 0

* logic outputs, 50 ps edges
* tc is high from crossing 55 to 63 at the mux; hold falls near crossing 2 after the launch
vtc tc_source 0 pulse(0 {vdd} {launch + path + 55*stage} 50p 50p {8*stage} {period})
rtc tc_source tc 100
vhold hold_source 0 pwl(0 {vdd} {launch + path + 2*stage} {vdd} {launch + path + 2*stage + 50p} 0)
rhold hold_source hold 100

* converter at reference duty cycles of 30 % and 70 %, one stop in the 70 % copy's second frame
vref30 ref30_source 0 pulse(0 {vdd} {launch} 0.625n 0.625n {0.3*period - 0.625n} {period})
rref30 ref30_source ref30 50
rstop30 low stop30 50
rforce30 force vctrl30 1
xc30 vdd 0 en ref30 stop30 tc hold clr a300 a301 a302 a303 a304 a305 a306 a307 cka30 ckb30 stopck30 refx30
+ vctrl30 tdc_analog
ca30 cka30 0 1.79f
cb30 ckb30 0 1.79f
cs30 stopck30 0 1.79f
cr30 refx30 0 1.79f

vref70 ref70_source 0 pulse(0 {vdd} {launch} 0.625n 0.625n {0.7*period - 0.625n} {period})
rref70 ref70_source ref70 50
vstop stop_source 0 pulse(0 {vdd} {launch + path + period + 3n} 0.625n 0.625n 0.8n 1)
rstop70 stop_source stop70 50
rforce70 force vctrl70 1
xc70 vdd 0 en ref70 stop70 tc hold clr a700 a701 a702 a703 a704 a705 a706 a707 cka70 ckb70 stopck70 refx70
+ vctrl70 tdc_analog
ca70 cka70 0 1.79f
cb70 ckb70 0 1.79f
cs70 stopck70 0 1.79f
cr70 refx70 0 1.79f

* core alone on its own supply, the mux's reference inputs driven by linear ramps
* the ramp is set in the first run to give the ring's own 20 to 80 % time
vcore vcore 0 {vdd}
xeb vdd 0 en nbiase pbiase bias
xev vdd 0 en force nbiase pbe nbe ncpe pcpe vtoi
vrefp refp_source 0 pulse(0 {vdd} {launch + path} {ramp} {ramp} {5.5*stage - ramp} {period})
rrefp refp_source refpe 100
vrefn refn_source 0 pulse({vdd} 0 {launch + path} {ramp} {ramp} {5.5*stage - ramp} {period})
rrefn refn_source refne 100
xe vcore 0 en refpe refne pbe nbe tc hold t0 t1 t2 t3 t4 t5 t6 t7 ckae ckbe qe refene refenbe mdll_core
ce1 ckae 0 1.79f
ce2 ckbe 0 1.79f

* loads of the bench's own mux inputs, as in the converter
xet1 vdd 0 refpe rtp tap_buffer
xet2 vdd 0 refne rtn tap_buffer
xeg1 vdd 0 rtp rgp tap_gate
xeg2 vdd 0 rtn rgn tap_gate
ce3 refpe 0 2f
ce4 refne 0 2f
ce5 rtp 0 3f
ce6 rtn 0 3f
ce7 rgp 0 2f
ce8 rgn 0 2f

* idle arbiter inputs on the core's taps and on the bench's reference taps
xi1 vdd t0 ti1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 vdd t4 ti1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3 ti1 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4 vdd t4 ti2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5 vdd t0 ti2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi6 ti2 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7 vdd t1 ti3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi8 vdd t5 ti3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi9 ti3 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi10 vdd t5 ti4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi11 vdd t1 ti4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi12 ti4 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi13 vdd t2 ti5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi14 vdd t6 ti5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi15 ti5 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi16 vdd t6 ti6 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi17 vdd t2 ti6 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi18 ti6 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi19 vdd t3 ti7 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi20 vdd t7 ti7 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi21 ti7 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi22 vdd t7 ti8 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi23 vdd t3 ti8 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi24 ti8 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi25 vdd rtp ti9 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi26 vdd rtn ti9 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi27 ti9 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi28 vdd rtn ti10 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi29 vdd rtp ti10 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi30 ti10 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xc30.xcore.p0) v(xe.p3)

* first run: the free ring's period, and its edge time
* A frame of eight free periods leaves the ring's own eighth edge off the reference edge by
* cell 1's error alone, as the loop would nearly have it.
tran 10p 22n
let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran tfirst when v(xc30.xcore.p0)=$&half rise=2
meas tran tlast when v(xc30.xcore.p0)=$&half rise=6
meas tran t80 when v(xe.p3)=$&high fall=3
meas tran t20 when v(xe.p3)=$&low fall=3
let trimmed = 2*(tlast - tfirst)
let ramp_new = (t20 - t80)/0.6
echo "first run: reference period $&trimmed s, ramp $&ramp_new s"
alterparam period=$&trimmed
alterparam ramp=$&ramp_new
let stop_time = 6.5n + 2*trimmed
reset

save v(vdd) i(vcore) v(stopck70)
+ v(xc30.xcore.p0) v(xc30.xcore.p1) v(xc30.xcore.p2) v(xc30.xcore.p3)
+ v(xc30.xcore.p4) v(xc30.xcore.p5) v(xc30.xcore.p6) v(xc30.xcore.p7)
+ v(xc70.xcore.p0) v(xc70.xcore.p1) v(xc70.xcore.p2) v(xc70.xcore.p3)
+ v(xc70.xcore.p4) v(xc70.xcore.p5) v(xc70.xcore.p6) v(xc70.xcore.p7)
+ v(xc30.refp) v(xc30.refn) v(cka30) v(refx30)
+ v(xe.p0) v(xe.p3) v(xe.p4) v(xe.p7) v(refpe) v(refne)
tran 10p $&stop_time
let supply = v(vdd)
let core_current = -i(vcore)
let stop_clock = v(stopck70)
let p0 = v(xc30.xcore.p0)
let p1 = v(xc30.xcore.p1)
let p2 = v(xc30.xcore.p2)
let p3 = v(xc30.xcore.p3)
let p4 = v(xc30.xcore.p4)
let p5 = v(xc30.xcore.p5)
let p6 = v(xc30.xcore.p6)
let p7 = v(xc30.xcore.p7)
let s0 = v(xc70.xcore.p0)
let s1 = v(xc70.xcore.p1)
let s2 = v(xc70.xcore.p2)
let s3 = v(xc70.xcore.p3)
let s4 = v(xc70.xcore.p4)
let s5 = v(xc70.xcore.p5)
let s6 = v(xc70.xcore.p6)
let s7 = v(xc70.xcore.p7)
let refp = v(xc30.refp)
let refn = v(xc30.refn)
let cka = v(cka30)
let refx = v(refx30)
let e_p0 = v(xe.p0)
let e_p3 = v(xe.p3)
let e_p4 = v(xe.p4)
let e_p7 = v(xe.p7)
let e_refp = v(refpe)
let e_refn = v(refne)
wrdata cell1.txt supply core_current stop_clock p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 s3 s4 s5 s6 s7
+ refp refn cka refx e_p0 e_p3 e_p4 e_p7 e_refp e_refn
.endc
.end
