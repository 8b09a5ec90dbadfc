.subckt mdll_core VDD VSS EN REFP REFN PB NB TC HOLD TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 CKA CKB Q
+ REFEN REFENB
* ring, cell 1 takes the reference while sel is high
* the tied-off reference inputs of cells 2 to 4 sit where cell 1's gated inputs rest, low on bp and high on bn
X1 VDD VSS EN P7 P3 REFP REFN SEL SELB PB NB P0 P4 delay_cell
X2 VDD VSS EN P0 P4 VSS VDD VSS VDD PB NB P1 P5 delay_cell
X3 VDD VSS EN P1 P5 VSS VDD VSS VDD PB NB P2 P6 delay_cell
X4 VDD VSS EN P2 P6 VSS VDD VSS VDD PB NB P3 P7 delay_cell

* one buffer on every phase
XT0 VDD VSS P0 TAP0 tap_buffer
XT1 VDD VSS P1 TAP1 tap_buffer
XT2 VDD VSS P2 TAP2 tap_buffer
XT3 VDD VSS P3 TAP3 tap_buffer
XT4 VDD VSS P4 TAP4 tap_buffer
XT5 VDD VSS P5 TAP5 tap_buffer
XT6 VDD VSS P6 TAP6 tap_buffer
XT7 VDD VSS P7 TAP7 tap_buffer

* second-level gates, the same inverter on every tap
* phase 3 falls with the ring input rising, so its inverse clocks counter a and the pfd
* the select gate's w input is the second-level gate of phase 5
XG0 VDD VSS TAP0 D0 tap_gate
XG1 VDD VSS TAP1 D1 tap_gate
XG2 VDD VSS TAP2 D2 tap_gate
XG3 VDD VSS TAP3 CKA tap_gate
XG4 VDD VSS TAP4 D4 tap_gate
XG6 VDD VSS TAP6 D6 tap_gate
XG7 VDD VSS TAP7 CKB tap_gate

XS VDD VSS TC CKB TAP5 HOLD SEL SELB Q REFEN REFENB select

* wire estimates
CP0 P0 VSS 2f
CP1 P1 VSS 2f
CP2 P2 VSS 2f
CP3 P3 VSS 2f
CP4 P4 VSS 2f
CP5 P5 VSS 2f
CP6 P6 VSS 2f
CP7 P7 VSS 2f
CT0 TAP0 VSS 3f
CT1 TAP1 VSS 3f
CT2 TAP2 VSS 3f
CT3 TAP3 VSS 3f
CT4 TAP4 VSS 3f
CT5 TAP5 VSS 3f
CT6 TAP6 VSS 3f
CT7 TAP7 VSS 3f
CG0 D0 VSS 2f
CG1 D1 VSS 2f
CG2 D2 VSS 2f
CG3 CKA VSS 2f
CG4 D4 VSS 2f
CG6 D6 VSS 2f
CG7 CKB VSS 2f
CS1 SEL VSS 3f
CS2 SELB VSS 3f
.ends mdll_core
