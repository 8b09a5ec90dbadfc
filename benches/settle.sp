settle, the loop started away from its locked control voltage
.include $ROOT/benches/include/settle_stop.inc

vvdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdd})

* reference and stop through 50 ohm, 0.5 ns from 10 to 90 %, a stop in every frame
vref ref_source 0 pulse(0 {vdd} 5n 0.625n 0.625n 9.375n 20n)
rref ref_source ref 50
rstop stop_source stop 50

* pad and protection capacitance of the two pins; 50 ohm straight onto a gate of a few fF
* made ngspice stop with 'timestep too small' on the source's branch at an edge
cpad_ref ref 0 0.5p
cpad_stop stop 0 0.5p

xtdc vdd 0 en rst_n ref stop code0 code1 code2 code3 code4 code5 valid tdc

.csparam tstop={tstop}
.csparam record_taps={record_taps}

* start in reset at the given control voltage
.ic v(xtdc.vctrl)={vstart} v(xtdc.arb0)=0 v(xtdc.arb1)=0 v(xtdc.arb2)=0 v(xtdc.arb3)=0
+ v(xtdc.arb4)=0 v(xtdc.arb5)=0 v(xtdc.arb6)=0 v(xtdc.arb7)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(xtdc.xana.xcore.p0) v(xtdc.xana.refp) v(xtdc.vctrl)

* taps, logic clocks and pins for the timed model's parameters
if record_taps > 0
  save v(xtdc.xana.tap0) v(xtdc.xana.tap1) v(xtdc.xana.tap2) v(xtdc.xana.tap3)
  save v(xtdc.xana.tap4) v(xtdc.xana.tap5) v(xtdc.xana.tap6) v(xtdc.xana.tap7)
  save v(xtdc.cka) v(xtdc.ckb) v(xtdc.stopck) v(xtdc.refx) v(ref) v(stop)
end

tran 10p $&tstop 0 12.5p
rusage time
let supply = v(vdd)
let phase0 = v(xtdc.xana.xcore.p0)
let refp = v(xtdc.xana.refp)
let vctrl = v(xtdc.vctrl)
if record_taps > 0
  let tap0 = v(xtdc.xana.tap0)
  let tap1 = v(xtdc.xana.tap1)
  let tap2 = v(xtdc.xana.tap2)
  let tap3 = v(xtdc.xana.tap3)
  let tap4 = v(xtdc.xana.tap4)
  let tap5 = v(xtdc.xana.tap5)
  let tap6 = v(xtdc.xana.tap6)
  let tap7 = v(xtdc.xana.tap7)
  let clock_a = v(xtdc.cka)
  let clock_b = v(xtdc.ckb)
  let stop_clock = v(xtdc.stopck)
  let ref_clock = v(xtdc.refx)
  let ref_pin = v(ref)
  let stop_pin = v(stop)
  wrdata settle.txt supply phase0 refp vctrl tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
  + clock_a clock_b stop_clock ref_clock ref_pin stop_pin
else
  wrdata settle.txt supply phase0 refp vctrl
end
.endc
.end
