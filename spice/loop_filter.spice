.subckt loop_filter VDD VSS EN VCTRL

xcap VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 ; 1.5 pf
* a pmos conducts with its gate low, so EN drives the pull-up directly
xpull VCTRL EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for low leakage onto vctrl
.ends loop_filter
