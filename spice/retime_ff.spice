.subckt retime_ff VDD VSS D CK Q QB
* local clocks
XC1N CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light load on the phase 3 tap
XC1P CKB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2N CKI CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives four gate pairs
XC2P CKI CKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* master, transparent while ck is low
XT1N D CKB MA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P D CKI MA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1N MB MA VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives the slave pass gate
XM1P MB MA VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM2N MF MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
XM2P MF MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, minimum
XT2N MF CKI MA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P MF CKB MA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, transparent while ck is high
XT3N MB CKI SA VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; wider pass gate for clock to q below 500 ps at ss
XT3P MB CKB SA VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XS1N Q SA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the select gate
XS1P Q SA VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS2N QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; keeper and qb output
XS2P QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XT4N QB CKB SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4P QB CKI SA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends retime_ff
