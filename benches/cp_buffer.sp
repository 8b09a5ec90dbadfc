charge pump buffer loop gain

* vctrl at 0.4 v (sel=0), half the supply (sel=1) and 0.4 v below the supply (sel=2)
.param sel=1
.param vc={0.4 + sel*(vdd/2 - 0.4)}

vsup vdd 0 {vdd}
ven en 0 {vdd}
vvc vctrl 0 {vc}

xbias vdd 0 en nbias pbias bias
.nodeset v(nbias)=0.7 v(pbias)={vdd - 1.2}

* pump current 15 ua from ideal sources into unit diodes
xpdio pcp pcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipcp pcp 0 15u
xndio ncp ncp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
incp vdd ncp 15u

* idle switch states, both currents steered into the dummy node
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* loop broken at the buffer's feedback input, closed for dc by the inductor
xdut vdd 0 en up upb dn dnb ncp pcp nbias vctrl dummy fb charge_pump_core

* the whole pump with its loop closed, for the buffer's offset
xpump vdd 0 en up upb dn dnb ncp pcp nbias vctrl charge_pump
lbreak dummy fb 1e6
cbreak fb inject 1
vinject inject 0 dc 0 ac 1

* bias check, one unit load with its drain at half the supply
vmeas check 0 {vdd/2}
xcheck check nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach run 0 1 2
  alterparam sel=$run
  reset
  op
  let unit_ua = -i(vmeas)*1e6
  let offset_mv = (v(xpump.dummy) - v(vctrl))*1e3
  print unit_ua offset_mv
  ac dec 50 1k 10g
  * return ratio, the signal fed back from the dummy node against the signal injected at fb, sign chosen
  * so that the phase is 0 at dc
  let loop = -v(dummy)/v(fb)
  let mag_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  wrdata cp_buffer_{$run}.txt mag_db phase_deg
end
.endc
.end
