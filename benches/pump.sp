pump source and sink currents through the detector

* control voltage from 0.4 v (sel=0) to 0.4 v below the supply (sel=4)
.param sel=0
.param vc={0.4 + sel*(vdd - 0.8)/4}

vsup vdd 0 {vdd}
vsupd vddd 0 {vdd}
ven en 0 {vdd}
vvc vctrl 0 {vc}

xbias vdd 0 en nbias pbias bias
xvtoi vdd 0 en vctrl nbias pb nb ncp pcp vtoi

* edges through the converter's own tap gates, so refx and fbx rise when the sources fall
* both together at 5 ns, the reference alone at 25 ns until the feedback edge at 70 ns,
* the feedback alone at 85 ns until the reference edge at 130 ns
vref refsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd}
+ 130n {vdd} 130.1n 0 135n 0 135.1n {vdd})
vfb fbsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 70n {vdd} 70.1n 0 75n 0 75.1n {vdd}
+ 85n {vdd} 85.1n 0 90n 0 90.1n {vdd})
xgref vdd 0 refsrc refx tap_gate
xgfb vdd 0 fbsrc fbx tap_gate
vq q 0 {vdd}
vclr clr 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xpfd vddd 0 refx fbx q clr up upb dn dnb pfd
xpump vdd 0 up upb dn dnb ncp pcp vctrl charge_pump

.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(up) v(dn) v(vctrl) i(vvc) i(vsupd)
echo "vctrl source sink" > pump_currents.txt
let index = 0
while index < 5
  alterparam sel = $&index
  reset
  tran 10p 140n
  rusage time
  meas tran source avg i(vvc) from=40n to=65n
  meas tran sink avg i(vvc) from=100n to=125n
  meas tran vset find v(vctrl) at=50n
  let sink = -sink
  echo "$&vset $&source $&sink" >> pump_currents.txt
  if index = 0
    meas tran detector avg i(vsupd) from=0 to=20n
    let pfd_ua = -1e6*detector
    print pfd_ua
  end
  let up = v(up)
  let dn = v(dn)
  wrdata pump_edges_{$&index}.txt up dn
  let index = index + 1
end
.endc
.end
