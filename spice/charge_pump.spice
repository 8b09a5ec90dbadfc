.subckt charge_pump VDD VSS EN UP UPB DN DNB NCP PCP NBIAS VCTRL
* the buffer's feedback input is a port of the core so that cp_buffer can break the loop
xcore VDD VSS EN UP UPB DN DNB NCP PCP NBIAS VCTRL DUMMY DUMMY charge_pump_core
.ends charge_pump

.subckt charge_pump_core VDD VSS EN UP UPB DN DNB NCP PCP NBIAS VCTRL DUMMY FB

* current sources
xpsrc SP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit device of the pcp mirror
xnsrc SN NCP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device of the ncp mirror

* steering switches
xpup VCTRL UPB SP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small for little charge sharing
xpidle DUMMY UP SP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xpup
xndn VCTRL DN SN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small for little charge sharing
xnidle DUMMY DNB SN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xndn

* buffer bias, two units in series give half the unit current
xntail1 TAILN NBIAS TAILNM VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntail2 TAILNM NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref1 PTAIL NBIAS REFM VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref2 REFM NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref PTAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit pmos
xptail TAILP PTAIL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit pmos
xpoff PTAIL EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer, nmos and pmos input pairs in parallel so that vctrl may reach either rail within 0.4 v
xnin1 LOADP VCTRL TAILN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnin2 DUMMY FB TAILN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpld1 LOADP LOADP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short for a fast mirror pole
xpld2 DUMMY LOADP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin1 LOADN VCTRL TAILP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpin2 DUMMY FB TAILP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnld1 LOADN LOADN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; short for a fast mirror pole
xnld2 DUMMY LOADN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dominant pole, also holds the dummy node during a lone up or down pulse
xcdum DUMMY VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends charge_pump_core
