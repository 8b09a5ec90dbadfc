.subckt charge_pump VDD VSS UP UPB DN DNB NCP PCP VCTRL
* the buffer's feedback input is a port of the core so that cp_buffer can break the loop
xcore VDD VSS UP UPB DN DNB NCP PCP VCTRL DUMMY DUMMY charge_pump_core
.ends charge_pump

.subckt charge_pump_core VDD VSS UP UPB DN DNB NCP PCP VCTRL DUMMY FB

* current sources, seven pump units a side
* Sink and source copy the one reference NCP through units of equal size, the source by way
* of two n units and a p diode of two units in vtoi. From the kit's slopes (vth0 3.36 mV um for
* n and 5.86 mV um for p) and gm/id at the locked current (8.4 /V n, 9.0 /V p at tt), one n unit
* (4 um2) varies by 1.4 % and one p unit (9 um2) by 1.75 %, so the ratio varies by
* sqrt(0.64 (1.4^2 + 1.75^2)) = 1.8 % sigma.
xpsrc1 SP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pump p unit
xpsrc2 SP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsrc3 SP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsrc4 SP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsrc5 SP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsrc6 SP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsrc7 SP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnsrc1 SN NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pump n unit
xnsrc2 SN NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsrc3 SN NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsrc4 SN NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsrc5 SN NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsrc6 SN NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsrc7 SN NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches
xpup VCTRL UPB SP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small for little charge sharing
xpidle DUMMY UP SP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xpup
xndn VCTRL DN SN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small for little charge sharing
xnidle DUMMY DNB SN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches xndn

* buffer tails, four pump units each, so the buffer's current follows the pump's
xntail1 TAILN NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntail2 TAILN NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntail3 TAILN NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntail4 TAILN NCP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptail1 TAILP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xptail2 TAILP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xptail3 TAILP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xptail4 TAILP PCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* buffer, n and p input pairs in parallel so that vctrl may reach either rail within 0.4 v
xnin1 LOADP VCTRL TAILN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for gain, the offset is the error over the loop gain
xnin2 DUMMY FB TAILN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpld1 LOADP LOADP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low vt keeps the n pair in saturation up to 0.4 v below the supply
xpld2 DUMMY LOADP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin1 LOADN VCTRL TAILP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low vt overlaps the two pairs at mid-rail
xpin2 DUMMY FB TAILP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnld1 LOADN LOADN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for output resistance
xnld2 DUMMY LOADN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole, also holds the dummy node during a lone up or down pulse
xcdum DUMMY VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23 ; about 1 pf
.ends charge_pump_core
