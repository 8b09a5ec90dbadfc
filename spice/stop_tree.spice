.subckt stop_tree VDD VSS IN CK

XMP1 N1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about 2 ff on the tap buffer
XMN1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 2 ff on the tap buffer
XMP2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; fanout about 2.5
XMN2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fanout about 2.5
XMP3 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fanout about 2.5
XMN3 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fanout about 2.5
XMP4 CK N3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; eight arbiter clocks and wire, fanout about 3
XMN4 CK N3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; eight arbiter clocks and wire, fanout about 3
CWIRE CK VSS 15f ; wire

.ends stop_tree
