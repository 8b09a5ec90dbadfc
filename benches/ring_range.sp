ring frequency over the control range

.include $ROOT/spice/select.spice
.include $ROOT/spice/mdll_core.spice

vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
vsupv vddv 0 {vdd}
ven en 0 {vdd}
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

xbias vddb 0 en nbias pbias bias
xvtoi vddv 0 en vctrl nbias pb nb ncp pcp vtoi
* retime flip-flop starts with q low, so the ring runs free once hold falls
.ic v(q)=0 v(xcore.xs.xff.ma)=0 v(xcore.xs.xff.mf)=0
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

* control voltage forced through 10 ohm
vforce force 0 0.4
rforce force vctrl 10

.csparam supply={vdd}

.control
set num_threads=1
save v(tap0) i(vsupv)
echo "vctrl period current" > ring_range.txt
let points = vector(9)
let periods = vector(9)
let currents = vector(9)

* one run at each control voltage; runs 5 and 6 bracket the lock from the sweep, and runs 7
* and 8 bracket it again from runs 5 and 6, because the sweep's points lie too far apart where
* the ring saturates (at ss_rc_low the first bracket missed the lock by 46 mV)
let index = 0
while index < 9
  if index = 0
    let points[0] = 0.4
    let points[1] = 0.7
    let points[2] = 1.0
    let points[3] = supply - 0.4
    let points[4] = supply
  end
  if index = 5
    * bracket the lock from the sweep, linear in frequency
    let below = 0
    let scan = 0
    while scan < 3
      if 1/periods[scan + 1] < 400e6
        let below = scan + 1
      end
      let scan = scan + 1
    end
    let f0 = 1/periods[below]
    let f1 = 1/periods[below + 1]
    let estimate = points[below] + (400e6 - f0)/(f1 - f0)*(points[below + 1] - points[below])
    * a ring that does not reach 400 mhz or does not speed up gets its last two runs at the top
    if (f1 le f0) or (estimate gt supply - 0.015) or (estimate lt 0.415)
      let estimate = supply - 0.015
    end
    let points[5] = estimate - 0.015
    let points[6] = estimate + 0.015
  end
  if index = 7
    let f0 = 1/periods[5]
    let f1 = 1/periods[6]
    let estimate = points[5] + (400e6 - f0)/(f1 - f0)*(points[6] - points[5])
    if (f1 le f0) or (estimate gt supply - 0.015) or (estimate lt 0.415)
      let estimate = supply - 0.015
    end
    let points[7] = estimate - 0.015
    let points[8] = estimate + 0.015
  end
  let vset = points[index]
  alter vforce dc = $&vset
  * the ring crawls at the bottom of the range
  let stop = 45e-9
  if index = 0
    let stop = 90e-9
  end
  tran 10p $&stop
  rusage time
  let mid = supply/2
  meas tran first when v(tap0)=$&mid rise=1 td=15n
  meas tran last when v(tap0)=$&mid rise=3 td=15n
  meas tran idd avg i(vsupv) from=15n to=45n
  let periods[index] = (last - first)/2
  let currents[index] = -idd
  let per = periods[index]
  let amps = currents[index]
  echo "$&vset $&per $&amps" >> ring_range.txt
  let index = index + 1
end

.endc
.end
