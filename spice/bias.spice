.subckt bias VDD VSS EN NBIAS PBIAS

* enable inverter
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long to cut leakage
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier
* long n devices, because at l = 1 um the current rose 8 % from 1.62 v to 1.98 v and a supply
* ramp then settled with the ramp rather than with the start-up
xn1 NCORE NCORE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; core unit
xn2a PBIAS NCORE SRC VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four units give k = 4
xn2b PBIAS NCORE SRC VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2c PBIAS NCORE SRC VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2d PBIAS NCORE SRC VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 NCORE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; core unit
xp4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; core unit
xr SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=28.6 ; sets 5 ua at tt

* output diode
* the converter's mirrors use the 2/1 unit, so a copy of the core current sets their reference
xp5 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; core unit
xn6 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the converter's unit mirror device

* power-down clamps
xnpd NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncd NCORE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppd PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up latch
* KICK is set high while EN is low (or coupled up by the supply ramp) and pulls PBIAS down once EN is
* high. The bias current then resets the latch, which leaves no static current.
xkpre KICK EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep KICK DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, loses to the sense pair
xsen1 KICK NCORE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; senses the core itself, so a low-current state keeps the kick on
xsen2 KICK NCORE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnp DONE KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnn DONE KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick PBIAS KICK KSRC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long to limit the kick current
xken KSRC EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckick VDD KICK sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; couples KICK up on a supply ramp
xcdone DONE VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; holds DONE low on a supply ramp
.ends bias
