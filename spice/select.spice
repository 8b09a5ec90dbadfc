.subckt select VDD VSS TC CK3 W HOLD SEL SELB Q REFEN REFENB
XFF VDD VSS TC CK3 Q QB retime_ff

* selb is not (q and w, or hold)
* w enters next to the output on both sides, the fastest input of the gate, because
* its falling edge returns the mux while both of its inputs are high
XA1 SELB W X1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; about the input load of a tap gate
XA2 X1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
XA3 SELB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static reset path
XA4 SELB W X2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; matches the tap gate's p device
XA5 SELB Q X2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XA6 X2 HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=6.1 ps=6.1 ; series with the pair, twice as wide

* true select
XC1 SEL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; four enable gates of cell 1
XC2 SEL SELB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* reference window, open while q or hold is high
* The series pull-up is slow on purpose: when hold falls at launch, the window must close after
* cell 1 has left the reference.
XW1 REFENB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light load on q
XW2 REFENB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW3 X3 HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pull-up
XW4 REFENB Q X3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW5 REFEN REFENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; enable gates of the window stage, as xc1
XW6 REFEN REFENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends select
