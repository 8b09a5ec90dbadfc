.subckt tdc_analog VDD VSS EN REF STOP TC HOLD PFD_CLR ARB0 ARB1 ARB2 ARB3 ARB4 ARB5 ARB6 ARB7
+ CKA CKB STOPCK REFX VCTRL

* bias and loop
XBIAS VDD VSS EN NBIAS PBIAS bias
XVTOI VDD VSS EN VCTRL NBIAS PB NB NCP PCP vtoi
XPFD VDD VSS REFX CKA Q PFD_CLR UP UPB DN DNB pfd
XPUMP VDD VSS EN UP UPB DN DNB NCP PCP NBIAS VCTRL charge_pump
XFILT VDD VSS EN VCTRL loop_filter

* reference path
* two replica stages give the reference the ring's own edge at the mux
XRRX VDD VSS EN REF RIN edge_rx
XRBUF VDD VSS RIN RBUF ref_path
XRINV VDD VSS RBUF RBUFB tap_gate
XR1 VDD VSS EN RBUF RBUFB VSS VSS VSS VDD PB NB R1P R1N delay_cell
XR1TP VDD VSS R1P R1TP tap_buffer
XR1TN VDD VSS R1N R1TN tap_buffer
XR2 VDD VSS EN R1P R1N VSS VSS VSS VDD PB NB REFP REFN delay_cell
XR2TP VDD VSS REFP R2TP tap_buffer
XR2TN VDD VSS REFN R2TN tap_buffer
XR2GP VDD VSS R2TP R2GP tap_gate
* refx rises when refn falls, as cka does with phase 3
XR2GN VDD VSS R2TN REFX tap_gate

* ring, taps and select
XCORE VDD VSS EN REFP REFN PB NB TC HOLD TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 CKA CKB Q mdll_core

* stop path, the same replica stages and one tap buffer ahead of the tree
* two extra inverters centre the codes, because the stop clock otherwise lands 165 ps
* early among the tap crossings at tt, less the arbiter's 97 ps aperture
XSRX VDD VSS EN STOP SRX edge_rx
XSD1 VDD VSS SRX SD1 tap_gate
XSD2 VDD VSS SD1 SIN tap_gate
XSINV VDD VSS SIN SINB tap_gate
XS1 VDD VSS EN SIN SINB VSS VSS VSS VDD PB NB S1P S1N delay_cell
XS1TP VDD VSS S1P S1TP tap_buffer
XS1TN VDD VSS S1N S1TN tap_buffer
XS2 VDD VSS EN S1P S1N VSS VSS VSS VDD PB NB S2P S2N delay_cell
XS2TP VDD VSS S2P S2TP tap_buffer
XS2TN VDD VSS S2N S2TN tap_buffer
XS2GN VDD VSS S2TN S2GN tap_gate
XTREE VDD VSS S2TP STOPCK stop_tree

* arbiter k compares tap k with tap k + 4
XA0 VDD VSS STOPCK TAP0 TAP4 ARB0 ARBB0 arbiter
XA1 VDD VSS STOPCK TAP1 TAP5 ARB1 ARBB1 arbiter
XA2 VDD VSS STOPCK TAP2 TAP6 ARB2 ARBB2 arbiter
XA3 VDD VSS STOPCK TAP3 TAP7 ARB3 ARBB3 arbiter
XA4 VDD VSS STOPCK TAP4 TAP0 ARB4 ARBB4 arbiter
XA5 VDD VSS STOPCK TAP5 TAP1 ARB5 ARBB5 arbiter
XA6 VDD VSS STOPCK TAP6 TAP2 ARB6 ARBB6 arbiter
XA7 VDD VSS STOPCK TAP7 TAP3 ARB7 ARBB7 arbiter
CW1 REFP VSS 5f ; reference wire to cell 1
CW2 REFN VSS 5f ; reference wire to cell 1
CW3 VCTRL VSS 5f ; control wire
.ends tdc_analog
