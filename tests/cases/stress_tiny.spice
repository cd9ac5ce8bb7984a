* Two-level circuit for the stress probe tests

* stand-ins for the kit's transistors, so that the test needs no PDK
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rchannel d s 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
rchannel d s 1meg
.ends
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn a c area=1 perim=1
rjunction a c 1e15
.ends

.subckt inner a b c
xm1 a b c c sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3
+ pd=2.6 ps=2.6
xm2 b c 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; thin device
.ends inner

.subckt tiny n1 n2 n3
xi1 n1 n2 mid inner
xi2 mid n3 n1 inner
xwell mid n3 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=10
.ends tiny
