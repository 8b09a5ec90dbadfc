charge pump buffer with the real pump currents

* vctrl at 0.4 v (sel=0), half the supply (sel=1) and 0.4 v below the supply (sel=2)
.param sel=1
.param vc={0.4 + sel*(vdd/2 - 0.4)}

vsup vdd 0 {vdd}
ven en 0 {vdd}
vvc vctrl 0 {vc}

xbias vdd 0 en nbias pbias bias
xvtoi vdd 0 en vctrl nbias pb nb ncp pcp vtoi

* loop broken at the buffer's feedback input, closed for dc by the inductor
* idle switch states, both currents steered into the dummy node
vup iup 0 0
vupb iupb 0 {vdd}
vdn idn 0 0
vdnb idnb 0 {vdd}
xdut vdd 0 iup iupb idn idnb ncp pcp vctrl dummy fb charge_pump_core
lbreak dummy fb 1e6
cbreak fb inject 1
vinject inject 0 dc 0 ac 1

* the whole pump on the loop filter, driven by the detector with the converter's edges
* refx and fbx rise when the sources fall: together at 5 ns, then the reference 100 ps ahead,
* the feedback 100 ps ahead, the reference 250 ps ahead and the feedback 250 ps ahead
vref refsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd}
+ 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 45.1n {vdd} 45.2n 0 50n 0 50.1n {vdd}
+ 65n {vdd} 65.1n 0 70n 0 70.1n {vdd} 85.25n {vdd} 85.35n 0 90n 0 90.1n {vdd})
vfb fbsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd}
+ 25.1n {vdd} 25.2n 0 30n 0 30.1n {vdd} 45n {vdd} 45.1n 0 50n 0 50.1n {vdd}
+ 65.25n {vdd} 65.35n 0 70n 0 70.1n {vdd} 85n {vdd} 85.1n 0 90n 0 90.1n {vdd})
xgref vdd 0 refsrc refx tap_gate
xgfb vdd 0 fbsrc fbx tap_gate
vq q 0 {vdd}
vclr clr 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xpfd vdd 0 refx fbx q clr up upb dn dnb pfd
xpump vdd 0 up upb dn dnb ncp pcp filt charge_pump
xfilt vdd 0 en filt loop_filter
.ic v(filt)={vc}
btrack track 0 v=v(xpump.dummy)-v(filt)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tracking_mv = 0
foreach run 0 1 2
  alterparam sel=$run
  reset
  op
  let offset_mv = (v(dummy) - v(vctrl))*1e3
  print offset_mv
  ac dec 50 1k 10g
  * return ratio, the signal fed back from the dummy node against the signal injected at fb,
  * signed so that a negative feedback loop starts at 0 degrees
  let loop = -v(dummy)/v(fb)
  let mag_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  wrdata cp_buffer_{$run}.txt mag_db phase_deg
  * gear here: with trapezoidal integration the run at ff_hot stopped with 'timestep too small'
  * at 65 ns, where the reference source's edge starts (clean-clone run of 2026-12-22 at
  * commit 1c1265c); the figures are millivolts, which the former setting gave at every corner
  option method=gear
  tran 10p 100n
  rusage time
  meas tran high max v(track) from=4n to=100n
  meas tran low min v(track) from=4n to=100n
  let worst = 1e3*((high gt -low)*high + (high le -low)*(-low))
  echo "tracking at run $run: $&worst mV"
  let track = v(track)
  wrdata track_{$run}.txt track
  if worst gt tracking_mv
    let tracking_mv = worst
  end
end
print tracking_mv
.endc
.end
