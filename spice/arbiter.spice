.subckt arbiter VDD VSS CK INP INN Q QB

* clocked tail
XMT TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the pair, keeps the load of eight clocks small

* input pair
XMIP XP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2 ff on the tap, offset well inside 10 ps
XMIN XN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the positive input

* regenerative pair
XMNP OUTP OUTN XP VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; regeneration without loading the outputs much
XMNN OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; regeneration without loading the outputs much
XMPP OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only restores the high side
XMPN OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, only restores the high side

* precharge
XMRP OUTP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, a full half period to precharge
XMRN OUTN CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, a full half period to precharge
XMRXP XP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clears the previous decision from the pair drains
XMRXN XN CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clears the previous decision from the pair drains

* output inverters
* the latch hangs on inverters, not on the latch nodes, because a set-reset gate input loads its node by up to
* half a femtofarad more in one held state, which showed as about 5 ps of memory in the decision
XMIPP SETN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, ignores the common-mode dip
XMIPN SETN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on the latch node
XMINP RESETN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, ignores the common-mode dip
XMINN RESETN OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on the latch node

* nor set-reset latch
XMSP1 QBSTACK SETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pull-up, 1.7 ff load
XMSP2 QB Q QBSTACK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pull-up, 1.7 ff load
XMSN1 QB SETN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMSN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMRP1 QSTACK RESETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of the other gate
XMRP2 Q QB QSTACK VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of the other gate
XMRN1 Q RESETN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of the other gate
XMRN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of the other gate

.ends arbiter
