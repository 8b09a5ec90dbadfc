.subckt tap_gate VDD VSS IN OUT
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives a bridge pin, a gate and the wire
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends tap_gate
