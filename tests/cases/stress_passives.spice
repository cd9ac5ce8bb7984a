* Passive devices and well junctions for the stress probe tests

* stand-ins for the kit's devices, so that the test needs no PDK
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
rchannel d s 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
rchannel d s 1meg
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cplates c0 c1 1f
.ends
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub l=1
rbody r0 r1 1g
.ends
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn a c area=1 perim=1
rjunction a c 1e15
.ends
.subckt sky130_fd_pr__model__parasitic__diode_ps2dn a c area=1 perim=1
rjunction a c 1e15
.ends

.subckt passives top mid low well
xcap top mid sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xres top low 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
xm1 mid mid 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xm2 low low 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpwell well mid sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=10
xnwell 0 well sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=10
.ends passives
