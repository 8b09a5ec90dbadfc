* converter, sources, loads and record of the enable benches
* The deck includes the converter's parents and the logic model, because signoff expands $ROOT in
* the deck alone, and sets the enable, reset and stop sources and the parameter tstop.
.csparam tstop={tstop}

vvdd vdd 0 {vdd}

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

* The transient has a 20 ps step cap, where the convert and settle benches keep 12.5 ps:
* these benches judge a first valid code in whole reference periods and codes read at the
* centres, not the re-injection step to a few ps. Against 12.5 ps, start-up at tt and ff_hot
* gave the same first code (1056.5 ns, 1046.2 ns), the same code in every frame once the
* codes come right (one wrong code of the acquisition at ff_hot read one higher) and VCTRL
* within 1 mV, for 27 % to 29 % less CPU time (signoff sim runs of 2026-12-24;
* doc/design_notes.rst, 'Run time').
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(vdd) v(en) v(xtdc.xana.nbias) v(xtdc.vctrl)
tran 10p $&tstop 0 20p
rusage time
let supply = v(vdd)
let enable = v(en)
let nbias = v(xtdc.xana.nbias)
let vctrl = v(xtdc.vctrl)
wrdata enable.txt code0 code1 code2 code3 code4 code5 valid supply enable nbias vctrl
.endc
