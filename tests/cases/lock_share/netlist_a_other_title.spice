* The cells of bench settle
.subckt inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv
