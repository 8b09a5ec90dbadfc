.subckt vtoi VDD VSS EN VCTRL NBIAS PB NB NCP PCP
XINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local enable inverter
XINVP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local enable inverter

* degenerated transconductor with a current limit from the bias
* It works into the low-vsg diode PG rather than into PB, because PB must come down to about
* 0.2 V at the slow corner and the transconductor would leave saturation long before.
XGM PG VCTRL SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, small vgs step over the range
XRD SRC RB VSS sky130_fd_pr__res_high_po w=0.35 l=140 ; about 135 kohm, 8 x 7 ua/v of control current
XLIM RB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; limit near 1.7 ua keeps the ring below 800 mhz at ff, off with the bias

* floor current keeps the ring running at the bottom of the range
XFL PG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a small share of a bias unit, about 4 ua after the mirror

* control current, eight mirror units into nb for one in the transconductor
* The low-vt units sit on their own rail, cut by XSW while EN is low, because their off current
* into the clamped nb was about 0.7 ua at ff_hot.
* The copies are repeated units because devices of other widths fall into other model bins.
XSW VPG ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, a few mv at the top current
XPGD PG PG VPG VPG sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, low vt for a low vsg
XPGN1 NB PG VPG VPG sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPGN2 NB PG VPG VPG sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPGN3 NB PG VPG VPG sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPGN4 NB PG VPG VPG sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPGN5 NB PG VPG VPG sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPGN6 NB PG VPG VPG sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPGN7 NB PG VPG VPG sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPGN8 NB PG VPG VPG sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPGC NCP PG VPG VPG sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; feeds the n reference

* n reference, shared by the pb sink and the pump
* Every device on NCP is a pump n unit, so the pump's sink and source copy NCP through identical
* units. Eight of them sink the control current out of PB.
XNCD NCP NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pump n unit, diode
XNPB1 PB NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPB2 PB NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPB3 PB NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPB4 PB NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPB5 PB NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPB6 PB NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPB7 PB NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPB8 PB NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCF1 PCP NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two pump n units feed two p units, half the reference mismatch
XNCF2 PCP NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPCD1 PCP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pump p unit, diode
XPCD2 PCP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* starving references
XPBD PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a sixth of the ring's p starver
XNBD NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a sixth of the ring's n starver

* decoupling against starver kickback
XCPB PB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 0.3 pf of gate
XCNB NB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 0.3 pf of gate

* power-down clamps
XOPG PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; turns off every p mirror
XOPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOPC PCP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONC NCP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CW1 PB VSS 10f ; wire to the eight starvers
CW2 NB VSS 10f ; wire to the eight starvers
.ends vtoi
