jitter of one ring stage, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is
* an estimate: the noise of one stage held at its switching point (.noise), over the slew of a
* ring node at its crossing (transient), accumulated as white noise by benches/post/jitter.tcl
.include $ROOT/spice/select.spice
.include $ROOT/spice/mdll_core.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
vring ring_en 0 {vdd}
vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* bias and control, the pump idle
xbias vdd 0 en nbias pbias bias
xvtoi vdd 0 en vctrl nbias pb nb ncp pcp vtoi
xpump vdd 0 0 vdd 0 vdd ncp pcp vctrl charge_pump
vforce force 0 0.7
rforce force vctrl 10

* free ring for the lock search and the slew
.ic v(q)=0 v(xcore.xs.xff.ma)=0 v(xcore.xs.xff.mf)=0
xcore vdd 0 ring_en 0 vdd pb nb 0 hold tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 cka ckb q refen refenb
+ mdll_core
xa0 vdd 0 0 tap0 tap4 a0 b0 arbiter
xa1 vdd 0 0 tap1 tap5 a1 b1 arbiter
xa2 vdd 0 0 tap2 tap6 a2 b2 arbiter
xa3 vdd 0 0 tap3 tap7 a3 b3 arbiter
xa4 vdd 0 0 tap4 tap0 a4 b4 arbiter
xa5 vdd 0 0 tap5 tap1 a5 b5 arbiter
xa6 vdd 0 0 tap6 tap2 a6 b6 arbiter
xa7 vdd 0 0 tap7 tap3 a7 b7 arbiter

* stage under test with the loads of a ring stage
* Only the n input moves, with the p input high so that outn stays low: with both inputs on
* one source the cross-coupled pair latched and outp never came to mid-rail.
vin in 0 dc {vdd/2} ac 1
xdut vdd 0 en vdd in 0 vdd 0 vdd pb nb outp outn delay_cell
xnext vdd 0 en outp outn 0 vdd 0 vdd pb nb nextp nextn delay_cell
xtapp vdd 0 outp tapp tap_buffer
xtapn vdd 0 outn tapn tap_buffer
xgatep vdd 0 tapp gatep tap_gate
xgaten vdd 0 tapn gaten tap_gate
xarbp vdd 0 0 tapp tapn ap bp arbiter
xarbn vdd 0 0 tapn tapp an bn arbiter
xtapnp vdd 0 nextp tapnp tap_buffer
xtapnn vdd 0 nextn tapnn tap_buffer
cwp outp 0 2f
cwn outn 0 2f
ctp tapp 0 3f
ctn tapn 0 3f
cgp gatep 0 2f
cgn gaten 0 2f
cnp nextp 0 2f
cnn nextn 0 2f

.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.p1) v(outp)
let mid = supply/2
* least loop gain of the budget, 0.15 at 50 MHz: the loop follows slower noise
let band_low = 0.15*50e6/(2*pi)

* lock search
* runs at 0.7 V and 0.9 V, then secant steps in frequency between the two runs nearest
* 400 MHz, until the estimate lies within 10 mV of the last run, five runs at most; the post
* fails a search that did not get there
echo "vctrl period" > jitter_lock.txt
let points = vector(5)
let periods = vector(5)
let lock = vector(2)
let point = vector(2)
let points[0] = 0.7
let points[1] = 0.9
let index = 0
while index < 6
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
  alter vforce dc = $&vset
  tran 10p 45n 0 12.5p
  rusage time
  meas tran first when v(xcore.p1)=$&mid rise=1 td=15n
  meas tran last when v(xcore.p1)=$&mid rise=5 td=15n
  let periods[index] = (last - first)/4
  let lock[1] = points[index]
  let period = periods[index]
  echo "$&vset $&period" >> jitter_lock.txt
  let ring = v(xcore.p1)
  wrdata jitter_ring.txt ring
  let index = index + 1
end
let estimate = lock[0]
let last_run = lock[1]
echo "estimate last_run" > jitter_estimate.txt
echo "$&estimate $&last_run" >> jitter_estimate.txt

* switching point of the stage at that control voltage, with the ring parked
* KLU has no noise analysis, so the solver is Sparse from here on
alter vforce dc = $&estimate
alter vring dc = 0
option sparse
dc vin 0.3 1.5 20m
meas dc coarse when v(outp)=$&mid cross=1
let low = coarse - 10m
let high = coarse + 10m
dc vin $&low $&high 0.5m
rusage time
meas dc threshold when v(outp)=$&mid cross=1
let point[0] = threshold
let input = threshold
alter vin dc = $&input
op
let point[1] = v(outp)
let input = point[0]
let outp = point[1]
echo "input outp" > jitter_point.txt
echo "$&input $&outp" >> jitter_point.txt

* output noise spectrum and the stage's gain from its input
delete all
noise v(outp) vin dec 20 10k 100g
rusage time
setplot previous
let gain = onoise_spectrum/inoise_spectrum
let onoise = onoise_spectrum
wrdata jitter_noise.txt onoise gain

* each device's noise in the band, 50 points a decade; the post takes the band from the
* spectrum above and checks it against this one
* The band ends at the stage's 3 dB bandwidth, because noise faster than that cannot move the
* stage's output within one edge; the lower end is the loop's bandwidth.
let corner = gain[0]/sqrt(2)
let count = length(gain)
let index = 1
while index < count
  if gain[index] lt corner
    break
  end
  let index = index + 1
end
let above = index
let below = index - 1
let band_high = frequency[below]*(frequency[above]/frequency[below])^(ln(gain[below]/corner)/ln(gain[below]/gain[above]))
echo "band_low band_high" > jitter_band.txt
echo "$&band_low $&band_high" >> jitter_band.txt
noise v(outp) vin dec 50 $&band_low $&band_high 1
rusage time
print all > jitter_devices.txt
.endc
.end
