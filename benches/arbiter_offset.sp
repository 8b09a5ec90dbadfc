arbiter sampling instants through the stop path
.include $ROOT/spice/select.spice
.include $ROOT/spice/mdll_core.spice

* control voltage, ring enable, stop time and data edges, set by alterparam between runs
.param vc=0.7 ring=1 tstop=100n ramp_rise=250p ramp_fall=250p
.param t0=100n t1=100n t2=100n t3=100n t4=100n t5=100n t6=100n t7=100n

vsup vdd 0 {vdd}
ven en 0 {vdd}
vring ring_en 0 {ring*vdd}
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* bias and control, the pump idle
xbias vdd 0 en nbias pbias bias
xvtoi vdd 0 en vctrl nbias pb nb ncp pcp vtoi
xpump vdd 0 0 vdd 0 vdd ncp pcp vctrl charge_pump
vforce force 0 {vc}
rforce force vctrl 10

* free ring for the lock search and the edge shape, parked during the search
.ic v(q)=0 v(xcore.xs.xff.ma)=0 v(xcore.xs.xff.mf)=0
xcore vdd 0 ring_en 0 vdd pb nb 0 hold tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 cka ckb q refen refenb
+ mdll_core
xra0 vdd 0 0 tap0 tap4 ra0 rb0 arbiter
xra1 vdd 0 0 tap1 tap5 ra1 rb1 arbiter
xra2 vdd 0 0 tap2 tap6 ra2 rb2 arbiter
xra3 vdd 0 0 tap3 tap7 ra3 rb3 arbiter
xra4 vdd 0 0 tap4 tap0 ra4 rb4 arbiter
xra5 vdd 0 0 tap5 tap1 ra5 rb5 arbiter
xra6 vdd 0 0 tap6 tap2 ra6 rb6 arbiter
xra7 vdd 0 0 tap7 tap3 ra7 rb7 arbiter

* stop pin through 50 ohm, 0.5 ns from 10 to 90 %, with the pad's capacitance
vstop stop_source 0 pwl(0 0 {tstop} 0 {tstop + 0.625n} {vdd})
rstop stop_source stop 50
cpad stop 0 0.5p

* stop path as in tdc_analog
xsfp pb pbs 0 sky130_fd_pr__res_high_po w=0.35 l=10
xsfn nb nbs 0 sky130_fd_pr__res_high_po w=0.35 l=10
xscp pbs vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xscn nbs 0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrx vdd 0 en stop sin edge_rx
xsinv vdd 0 sin sinb tap_gate
xs1 vdd 0 en sin sinb 0 vdd 0 vdd pbs nbs s1p s1n delay_cell
xs1tp vdd 0 s1p s1tp tap_buffer
xs1tn vdd 0 s1n s1tn tap_buffer
xs2 vdd 0 en s1p s1n 0 vdd 0 vdd pbs nbs s2p s2n delay_cell
xs2tp vdd 0 s2p s2tp tap_buffer
xs2tn vdd 0 s2n s2tn tap_buffer
xs2gn vdd 0 s2tn s2gn tap_gate
xtree vdd 0 s2tp stopck stop_tree
csw2 sin 0 2f
csw3 sinb 0 2f
csw4 s1p 0 2f
csw5 s1n 0 2f
csw6 s1tp 0 3f
csw7 s1tn 0 3f
csw8 s2p 0 2f
csw9 s2n 0 2f
csw10 s2tp 0 3f
csw11 s2tn 0 3f
csw12 s2gn 0 2f
* the logic's clock pin
cstopck stopck 0 1.79f

* Each arbiter gets a pair of taps of its own, so that all eight search at once. Every tap carries
* what a tap of the core carries: two arbiter inputs, a second-level gate and the wire. The
* second arbiter input is an idle input pair, as on the reference taps of tdc_analog, because a
* second clocked arbiter would load the stop tree twice.

* arbiter 0
vp0 rp0 0 pwl(0 0 {t0} 0 {t0 + ramp_rise} {vdd})
vn0 rn0 0 pwl(0 {vdd} {t0} {vdd} {t0 + ramp_fall} 0)
xtp0 vdd 0 rp0 dp0 tap_buffer
xtn0 vdd 0 rn0 dn0 tap_buffer
xgp0 vdd 0 dp0 gp0 tap_gate
xgn0 vdd 0 dn0 gn0 tap_gate
xip0 vdd dp0 idle0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0 vdd dn0 idle0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit0 idle0 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdp0 dp0 0 3f
cdn0 dn0 0 3f
cgp0 gp0 0 2f
cgn0 gn0 0 2f
xa0 vdd 0 stopck dp0 dn0 arb0 arbb0 arbiter
carb0 arb0 0 1.68f

* arbiter 1
vp1 rp1 0 pwl(0 0 {t1} 0 {t1 + ramp_rise} {vdd})
vn1 rn1 0 pwl(0 {vdd} {t1} {vdd} {t1 + ramp_fall} 0)
xtp1 vdd 0 rp1 dp1 tap_buffer
xtn1 vdd 0 rn1 dn1 tap_buffer
xgp1 vdd 0 dp1 gp1 tap_gate
xgn1 vdd 0 dn1 gn1 tap_gate
xip1 vdd dp1 idle1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 vdd dn1 idle1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit1 idle1 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdp1 dp1 0 3f
cdn1 dn1 0 3f
cgp1 gp1 0 2f
cgn1 gn1 0 2f
xa1 vdd 0 stopck dp1 dn1 arb1 arbb1 arbiter
carb1 arb1 0 1.68f

* arbiter 2
vp2 rp2 0 pwl(0 0 {t2} 0 {t2 + ramp_rise} {vdd})
vn2 rn2 0 pwl(0 {vdd} {t2} {vdd} {t2 + ramp_fall} 0)
xtp2 vdd 0 rp2 dp2 tap_buffer
xtn2 vdd 0 rn2 dn2 tap_buffer
xgp2 vdd 0 dp2 gp2 tap_gate
xgn2 vdd 0 dn2 gn2 tap_gate
xip2 vdd dp2 idle2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 vdd dn2 idle2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit2 idle2 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdp2 dp2 0 3f
cdn2 dn2 0 3f
cgp2 gp2 0 2f
cgn2 gn2 0 2f
xa2 vdd 0 stopck dp2 dn2 arb2 arbb2 arbiter
carb2 arb2 0 1.68f

* arbiter 3
vp3 rp3 0 pwl(0 0 {t3} 0 {t3 + ramp_rise} {vdd})
vn3 rn3 0 pwl(0 {vdd} {t3} {vdd} {t3 + ramp_fall} 0)
xtp3 vdd 0 rp3 dp3 tap_buffer
xtn3 vdd 0 rn3 dn3 tap_buffer
xgp3 vdd 0 dp3 gp3 tap_gate
xgn3 vdd 0 dn3 gn3 tap_gate
xip3 vdd dp3 idle3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 vdd dn3 idle3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit3 idle3 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdp3 dp3 0 3f
cdn3 dn3 0 3f
cgp3 gp3 0 2f
cgn3 gn3 0 2f
xa3 vdd 0 stopck dp3 dn3 arb3 arbb3 arbiter
carb3 arb3 0 1.68f

* arbiter 4
vp4 rp4 0 pwl(0 0 {t4} 0 {t4 + ramp_rise} {vdd})
vn4 rn4 0 pwl(0 {vdd} {t4} {vdd} {t4 + ramp_fall} 0)
xtp4 vdd 0 rp4 dp4 tap_buffer
xtn4 vdd 0 rn4 dn4 tap_buffer
xgp4 vdd 0 dp4 gp4 tap_gate
xgn4 vdd 0 dn4 gn4 tap_gate
xip4 vdd dp4 idle4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4 vdd dn4 idle4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit4 idle4 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdp4 dp4 0 3f
cdn4 dn4 0 3f
cgp4 gp4 0 2f
cgn4 gn4 0 2f
xa4 vdd 0 stopck dp4 dn4 arb4 arbb4 arbiter
carb4 arb4 0 1.68f

* arbiter 5
vp5 rp5 0 pwl(0 0 {t5} 0 {t5 + ramp_rise} {vdd})
vn5 rn5 0 pwl(0 {vdd} {t5} {vdd} {t5 + ramp_fall} 0)
xtp5 vdd 0 rp5 dp5 tap_buffer
xtn5 vdd 0 rn5 dn5 tap_buffer
xgp5 vdd 0 dp5 gp5 tap_gate
xgn5 vdd 0 dn5 gn5 tap_gate
xip5 vdd dp5 idle5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin5 vdd dn5 idle5 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit5 idle5 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdp5 dp5 0 3f
cdn5 dn5 0 3f
cgp5 gp5 0 2f
cgn5 gn5 0 2f
xa5 vdd 0 stopck dp5 dn5 arb5 arbb5 arbiter
carb5 arb5 0 1.68f

* arbiter 6
vp6 rp6 0 pwl(0 0 {t6} 0 {t6 + ramp_rise} {vdd})
vn6 rn6 0 pwl(0 {vdd} {t6} {vdd} {t6 + ramp_fall} 0)
xtp6 vdd 0 rp6 dp6 tap_buffer
xtn6 vdd 0 rn6 dn6 tap_buffer
xgp6 vdd 0 dp6 gp6 tap_gate
xgn6 vdd 0 dn6 gn6 tap_gate
xip6 vdd dp6 idle6 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin6 vdd dn6 idle6 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit6 idle6 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdp6 dp6 0 3f
cdn6 dn6 0 3f
cgp6 gp6 0 2f
cgn6 gn6 0 2f
xa6 vdd 0 stopck dp6 dn6 arb6 arbb6 arbiter
carb6 arb6 0 1.68f

* arbiter 7
vp7 rp7 0 pwl(0 0 {t7} 0 {t7 + ramp_rise} {vdd})
vn7 rn7 0 pwl(0 {vdd} {t7} {vdd} {t7 + ramp_fall} 0)
xtp7 vdd 0 rp7 dp7 tap_buffer
xtn7 vdd 0 rn7 dn7 tap_buffer
xgp7 vdd 0 dp7 gp7 tap_gate
xgn7 vdd 0 dn7 gn7 tap_gate
xip7 vdd dp7 idle7 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin7 vdd dn7 idle7 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit7 idle7 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdp7 dp7 0 3f
cdn7 dn7 0 3f
cgp7 gp7 0 2f
cgn7 gn7 0 2f
xa7 vdd 0 stopck dp7 dn7 arb7 arbb7 arbiter
carb7 arb7 0 1.68f

* arbiter outputs start low
.ic v(arb0)=0 v(arb1)=0 v(arb2)=0 v(arb3)=0 v(arb4)=0 v(arb5)=0 v(arb6)=0 v(arb7)=0

.csparam supply={vdd}
* the locked control voltage when the bench that runs this deck has found it, else 0
.csparam given_lock={given_lock}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.p1) v(stop) v(stopck) v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3)
+ v(dp4) v(dn4) v(dp5) v(dn5) v(dp6) v(dn6) v(dp7) v(dn7)
+ v(arb0) v(arb1) v(arb2) v(arb3) v(arb4) v(arb5) v(arb6) v(arb7)
let mid = supply/2
let low_level = 0.2*supply
let high_level = 0.8*supply

* lock search, as in benches/jitter.sp, unless the lock is given; the last run also gives the
* ring node's edges
echo "vctrl period" > arbiter_lock.txt
let points = vector(5)
let periods = vector(5)
let lock = vector(2)
let shape = vector(2)
let offset = vector(8)
let early = vector(8)
let late = vector(8)
let trial = 0
let k = 0
let points[0] = 0.7
let points[1] = 0.9
let runs = 6
if given_lock > 0
  * one run at the given lock for the ring node's edges
  let points[0] = given_lock
  let lock[0] = given_lock
  let runs = 1
end
let index = 0
while index < runs
  if index > 1
    let best = 0
    let second = 1
    if abs(1/periods[1] - 400e6) lt abs(1/periods[0] - 400e6)
      let best = 1
      let second = 0
    end
    let scan = 2
    while scan < index
      let miss = abs(1/periods[scan] - 400e6)
      if miss lt abs(1/periods[best] - 400e6)
        let second = best
        let best = scan
      else
        if miss lt abs(1/periods[second] - 400e6)
          let second = scan
        end
      end
      let scan = scan + 1
    end
    let f0 = 1/periods[second]
    let f1 = 1/periods[best]
    let lock[0] = points[best] + (400e6 - f1)/(f1 - f0)*(points[best] - points[second])
    if (lock[0] lt 0.2) or (lock[0] gt supply - 0.1)
      break
    end
    if (index > 2) and (abs(lock[0] - points[index - 1]) lt 10e-3)
      break
    end
    if index = 5
      break
    end
    let points[index] = lock[0]
  end
  let vset = points[index]
  alterparam vc = $&vset
  reset
  tran 10p 45n 0 12.5p
  rusage time
  meas tran first when v(xcore.p1)=$&mid rise=1 td=15n
  meas tran last when v(xcore.p1)=$&mid rise=5 td=15n
  let periods[index] = (last - first)/4
  let lock[1] = points[index]
  let period = periods[index]
  echo "$&vset $&period" >> arbiter_lock.txt
  meas tran rise_start when v(xcore.p1)=$&low_level rise=2 td=15n
  meas tran rise_end when v(xcore.p1)=$&high_level rise=1 td=$&rise_start
  meas tran fall_start when v(xcore.p1)=$&high_level fall=2 td=15n
  meas tran fall_end when v(xcore.p1)=$&low_level fall=1 td=$&fall_start
  * linear ramps with the node's 20 to 80 % times
  let shape[0] = (rise_end - rise_start)/0.6
  let shape[1] = (fall_end - fall_start)/0.6
  let index = index + 1
end
let estimate = lock[0]
let last_run = lock[1]
let ramp_rise = shape[0]
let ramp_fall = shape[1]
echo "estimate last_run ramp_rise ramp_fall" > arbiter_estimate.txt
echo "$&estimate $&last_run $&ramp_rise $&ramp_fall" >> arbiter_estimate.txt

* successive approximation of each pair's crossing against its arbiter's decision
* Run 0 launches every pair 0.5 ns into the run, long before the stop, and gives each pair's
* launch-to-crossing delay and the window, 400 ps either side of the stop clock. The eleven
* runs after it halve every window: a high decision means that the pair crossed before the
* arbiter sampled, so the next crossing comes later.
alterparam vc = $&estimate
alterparam ring = 0
alterparam tstop = 3n
alterparam ramp_rise = $&ramp_rise
alterparam ramp_fall = $&ramp_fall
echo "trial arbiter crossing_ps decision pin_ps clock_ps" > arbiter_trials.txt
echo "arbiter settled_ps" > arbiter_settle.txt
while trial < 12
  let k = 0
  while k < 8
    let launch = 0.5n
    if trial > 0
      let launch = (early[k] + late[k])/2 - offset[k]
    end
    alterparam t{$&k} = $&launch
    let k = k + 1
  end
  reset
  tran 10p 10n 0 12.5p
  rusage time
  * a failed measure keeps its old value, so each starts at -1, which the post refuses
  let pin = -1
  meas tran pin when v(stop)=$&mid rise=1
  let clock = -1
  meas tran clock when v(stopck)=$&mid rise=1
  let k = 0
  while k < 8
    let pair = -1
    meas tran pair when v(dp{$&k})=v(dn{$&k}) cross=1
    let q = v(arb{$&k})
    let decision = q[length(q) - 1]
    let pair_ps = pair*1e12
    let pin_ps = pin*1e12
    let clock_ps = clock*1e12
    echo "$&trial $&k $&pair_ps $&decision $&pin_ps $&clock_ps" >> arbiter_trials.txt
    if trial = 0
      let offset[k] = pair - 0.5n
      let settled = -1
      meas tran settled when v(arb{$&k})=$&mid rise=1
      let settled_ps = settled*1e12
      echo "$&k $&settled_ps" >> arbiter_settle.txt
      let early[k] = clock - 400p
      let late[k] = clock + 400p
    else
      let target = (early[k] + late[k])/2
      if decision gt mid
        let early[k] = target
      else
        let late[k] = target
      end
    end
    let k = k + 1
  end
  let trial = trial + 1
end
.endc
.end
