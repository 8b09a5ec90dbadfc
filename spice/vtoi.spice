.subckt vtoi VDD VSS EN VCTRL NBIAS PB NB NCP PCP
XINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local enable inverter
XINVP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local enable inverter

* degenerated transconductor
* 15 kohm sets about 60 uA/V and leaves the drain headroom at 1.62 v
XGM PB VCTRL SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for a steady vgs
XRD SRC RB VSS sky130_fd_pr__res_high_po w=0.35 l=15.5 ; 15 kohm at 325 ohm per square with heads
XEN RB EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cuts the branch while en is low, 50 ohm on

* floor current keeps the ring running at the bottom of the range
XFL PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, 5 uA

* starving references
XPBD PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a sixth of the ring's p starver
XPBM NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies the control current
XNBD NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a sixth of the ring's n starver

* pump current is a fixed share of the control current so the loop gain follows the ring
XPC1 NCP PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.95 l=0.35 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 ; 0.95 of the control current, loop gain 0.2 to 0.5 over corners
XNCD NCP NCP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode of the pump's unit sink
XNC1 PCP NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same 0.95 share, at minimum width the length sets it
XPCD PCP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode of the pump's unit source

* decoupling against starver kickback
XCPB PB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 0.3 pf of gate
XCNB NB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 0.3 pf of gate

* power-down clamps
XOPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pb to vdd
XOPC PCP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pcp to vdd
XONB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nb to vss
XONC NCP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ncp to vss
CW1 PB VSS 10f ; wire to the eight starvers
CW2 NB VSS 10f ; wire to the eight starvers
.ends vtoi
