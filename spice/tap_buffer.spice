.subckt tap_buffer VDD VSS IN OUT
* small first stage keeps the ring node load low
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, about 1 fF on the phase
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the n for a centred threshold

* output stage drives two arbiter inputs and one second-level gate
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fanout of two from the first stage
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; edges near 100 ps into 12 fF
.ends tap_buffer
