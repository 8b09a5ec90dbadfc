.subckt edge_rx VDD VSS EN IN OUT

* enable gate
XMP1 GATED IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small pin load
XMP2 GATED EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only holds the gate high when disabled
XMN1 GATED IN STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked, so twice the inverter width
XMN2 STACK EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as the input device

* sharpening and output inverters
XMP3 SHARP GATED VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light load on the slow gate output
XMN3 SHARP GATED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light load on the slow gate output
XMP4 DRIVE SHARP VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; fanout of about 2.5
XMN4 DRIVE SHARP VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; fanout of about 2.5
XMP5 OUT DRIVE VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 10 ff next stage in under 100 ps at ss
XMN5 OUT DRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 10 ff next stage in under 100 ps at ss

.ends edge_rx
