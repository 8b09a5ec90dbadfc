.subckt delay_cell VDD VSS EN AP AN BP BN SEL SELB PB NB OUTP OUTN
* outp half, driven by the n inputs
XSP1 VP1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; starver, 6x the vtoi reference device
XSN1 VN1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; starver, 6x the vtoi reference device
XPA1 XA1 SEL VP1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ring branch enable, wide because only sel drives it
XPD1 OUTP AN XA1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; ring data, small to keep the phase load low
XND1 OUTP AN YA1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; ring data, low vt for speed at ss and 1.62 v
XNA1 YA1 SELB VN1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ring branch enable, wide because only sel drives it
XPB1 XB1 SELB VP1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reference branch enable
XPE1 OUTP BN XB1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; reference data, same as ring data
XNE1 OUTP BN YB1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; reference data, same as ring data
XNB1 YB1 SEL VN1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reference branch enable
* While the reference is selected, the ring branch's inner node is tied to the output, because
* left at the starved rail it shares its charge onto the output when p3 falls at re-injection.
* SEL rises with the reference edge, not before it, so the reference branch's inner node can meet
* the output before its enable turns on; left floating near the starved rail it sped the injected
* edge up. In ring mode it is held at the far rail, off the output, which costs the ring no load.
XQA1 XA1 SEL OUTP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equalizer, minimum
XTB1 XB1 BN ZB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ring mode tie, minimum
XTC1 ZB1 SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ring mode tie, minimum

* outn half, driven by the p inputs
XSP2 VP2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; starver, 6x the vtoi reference device
XSN2 VN2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; starver, 6x the vtoi reference device
XPA2 XA2 SEL VP2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ring branch enable
XPD2 OUTN AP XA2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; ring data
XND2 OUTN AP YA2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; ring data
XNA2 YA2 SELB VN2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ring branch enable
XPB2 XB2 SELB VP2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reference branch enable
XPE2 OUTN BP XB2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; reference data
XNE2 OUTN BP YB2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; reference data
XNB2 YB2 SEL VN2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reference branch enable
XQA2 YA2 SELB OUTN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equalizer, minimum
XTB2 YB2 BP ZB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ring mode tie, minimum
XTC2 ZB2 SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ring mode tie, minimum

* cross-coupled pair keeps outp and outn complementary
* it sits on the starved rails so its strength tracks the control current
XKN1 OUTN OUTP VN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on the starved rails, a third of the data drive
XKP1 OUTN OUTP VP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on the starved rails, a third of the data drive
XKN2 OUTP OUTN VN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on the starved rails, a third of the data drive
XKP2 OUTP OUTN VP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on the starved rails, a third of the data drive

* power-down clamps
* both outputs are driven to the parked state of a low reference, because the keepers sit
* on the starved rails and hold nothing while pb and nb are off. each node also carries an
* idle copy of the other node's clamp so that both see the same drain load.
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local enable inverter, long for leakage
XENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; local enable inverter, long for leakage
XCL1 OUTN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp high
XCL2 OUTP VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load dummy, always off
XCL3 OUTP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp low
XCL4 OUTN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load dummy, always off
.ends delay_cell
