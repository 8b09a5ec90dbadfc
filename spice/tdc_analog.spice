.subckt tdc_analog VDD VSS EN REF STOP TC HOLD PFD_CLR ARB0 ARB1 ARB2 ARB3 ARB4 ARB5 ARB6 ARB7
+ CKA CKB STOPCK REFX VCTRL

* bias and loop
XBIAS VDD VSS EN NBIAS PBIAS bias
XVTOI VDD VSS EN VCTRL NBIAS PB NB NCP PCP vtoi
XPFD VDD VSS REFX CKA Q PFD_CLR UP UPB DN DNB pfd
XPUMP VDD VSS UP UPB DN DNB NCP PCP VCTRL charge_pump
XFILT VDD VSS EN VCTRL loop_filter

* reference path
* two replica stages give the reference the ring's own edge at the mux
* the second passes it only while the window is open, so REF's falling edge never reaches cell 1
* The replica stages starve from filtered copies of pb and nb, because REF's falling edge
* kicked the shared lines and moved the ring's edges by up to 23 ps with the duty cycle.
XRFP PB PBR VSS sky130_fd_pr__res_high_po w=0.35 l=10 ; about 9 kohm, 3 ns with the gate below
XRFN NB NBR VSS sky130_fd_pr__res_high_po w=0.35 l=10 ; about 9 kohm
XRCP PBR VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 0.3 pf of gate
XRCN NBR VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 0.3 pf of gate
XRRX VDD VSS EN REF RIN edge_rx
XRBUF VDD VSS RIN RBUF ref_path
XRINV VDD VSS RBUF RBUFB tap_gate
XR1 VDD VSS EN RBUF RBUFB VSS VDD VSS VDD PBR NBR R1P R1N delay_cell
XR2 VDD VSS EN R1P R1N VSS VDD REFENB REFEN PBR NBR REFP REFN delay_cell
XR2TP VDD VSS REFP R2TP tap_buffer
XR2TN VDD VSS REFN R2TN tap_buffer
XR2GP VDD VSS R2TP R2GP tap_gate
XR2GN VDD VSS R2TN R2GN tap_gate

* detector reference, a copy of the window stage held open
* its outputs carry what the mux inputs carry at re-injection, a selected reference branch
XD2 VDD VSS EN R1P R1N VSS VDD VSS VDD PBR NBR RDP RDN delay_cell
XD3 VDD VSS EN VSS VDD RDP RDN VDD VSS PBR NBR RD3P RD3N delay_cell
XD3TP VDD VSS RD3P RD3TP tap_buffer
XD3TN VDD VSS RD3N RD3TN tap_buffer
XD2TP VDD VSS RDP RDTP tap_buffer
XD2TN VDD VSS RDN RDTN tap_buffer
XD2GP VDD VSS RDTP RDGP tap_gate
* refx rises when rdn falls, as cka does with phase 3
XD2GN VDD VSS RDTN REFX tap_gate

* idle arbiter inputs on the reference taps
* each group is the input pair and tail of one arbiter at rest, its drains held at VDD by the precharge
XMA1 VDD R2TP TA1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arbiter input
XMA2 VDD R2TN TA1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arbiter input
XMA3 TA1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arbiter tail, off
XMA4 VDD R2TN TA2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arbiter input
XMA5 VDD R2TP TA2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arbiter input
XMA6 TA2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arbiter tail, off
XMA7 VDD RDTP TA3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arbiter input
XMA8 VDD RDTN TA3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arbiter input
XMA9 TA3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arbiter tail, off
XMA10 VDD RDTN TA4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arbiter input
XMA11 VDD RDTP TA4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arbiter input
XMA12 TA4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; arbiter tail, off

* wire estimates, those of the core's phase, tap and gate nodes
CRW1 RBUFB VSS 2f
CRW2 R1P VSS 2f
CRW3 R1N VSS 2f
CRW4 REFP VSS 2f
CRW5 REFN VSS 2f
CRW6 R2TP VSS 3f
CRW7 R2TN VSS 3f
CRW8 R2GP VSS 2f
CRW9 R2GN VSS 2f
CRW10 RDP VSS 2f
CRW11 RDN VSS 2f
CRW12 RD3P VSS 2f
CRW13 RD3N VSS 2f
CRW14 RD3TP VSS 3f
CRW15 RD3TN VSS 3f
CRW16 RDTP VSS 3f
CRW17 RDTN VSS 3f
CRW18 RDGP VSS 2f
CRW19 REFX VSS 2f
CRW20 REFEN VSS 3f
CRW21 REFENB VSS 3f

* ring, taps and select
XCORE VDD VSS EN REFP REFN PB NB TC HOLD TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 CKA CKB Q REFEN REFENB
+ mdll_core

* stop path, the same replica stages and one tap buffer ahead of the tree
* The two inverters that once centred the codes are gone, because with the replica stages on
* filtered starving lines the stop clock came about 150 ps late and codes 47 and 63 read high.
* filtered starving lines of their own, so a stop kicks neither the ring nor the reference
XSFP PB PBS VSS sky130_fd_pr__res_high_po w=0.35 l=10 ; about 9 kohm
XSFN NB NBS VSS sky130_fd_pr__res_high_po w=0.35 l=10 ; about 9 kohm
XSCP PBS VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 0.3 pf of gate
XSCN NBS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 0.3 pf of gate
XSRX VDD VSS EN STOP SIN edge_rx
XSINV VDD VSS SIN SINB tap_gate
XS1 VDD VSS EN SIN SINB VSS VDD VSS VDD PBS NBS S1P S1N delay_cell
XS1TP VDD VSS S1P S1TP tap_buffer
XS1TN VDD VSS S1N S1TN tap_buffer
XS2 VDD VSS EN S1P S1N VSS VDD VSS VDD PBS NBS S2P S2N delay_cell
XS2TP VDD VSS S2P S2TP tap_buffer
XS2TN VDD VSS S2N S2TN tap_buffer
XS2GN VDD VSS S2TN S2GN tap_gate
XTREE VDD VSS S2TP STOPCK stop_tree
CSW2 SIN VSS 2f
CSW3 SINB VSS 2f
CSW4 S1P VSS 2f
CSW5 S1N VSS 2f
CSW6 S1TP VSS 3f
CSW7 S1TN VSS 3f
CSW8 S2P VSS 2f
CSW9 S2N VSS 2f
CSW10 S2TP VSS 3f
CSW11 S2TN VSS 3f
CSW12 S2GN VSS 2f

* arbiter k compares tap k with tap k + 4
XA0 VDD VSS STOPCK TAP0 TAP4 ARB0 ARBB0 arbiter
XA1 VDD VSS STOPCK TAP1 TAP5 ARB1 ARBB1 arbiter
XA2 VDD VSS STOPCK TAP2 TAP6 ARB2 ARBB2 arbiter
XA3 VDD VSS STOPCK TAP3 TAP7 ARB3 ARBB3 arbiter
XA4 VDD VSS STOPCK TAP4 TAP0 ARB4 ARBB4 arbiter
XA5 VDD VSS STOPCK TAP5 TAP1 ARB5 ARBB5 arbiter
XA6 VDD VSS STOPCK TAP6 TAP2 ARB6 ARBB6 arbiter
XA7 VDD VSS STOPCK TAP7 TAP3 ARB7 ARBB7 arbiter
CW3 VCTRL VSS 5f ; control wire
.ends tdc_analog
