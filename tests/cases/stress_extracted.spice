* Drawn divider leg as Magic writes it, for the stress probe tests

* stand-ins for the kit's devices, so that the test needs no PDK
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
rchannel d s 1meg
.ends
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub l=1
rbody r0 r1 1g
.ends

* flat, with two snakes in series and their joint on a net of no port
.subckt leg top bottom vss
X0 net_12_34_56_78 top vss sky130_fd_pr__res_xhigh_po_0p35 l=2.23292k
X1 bottom net_12_34_56_78 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.23292k
X2 top top top top sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
C0 net_12_34_56_78 vss 1n
C1 top vss 1.2e-16
.ends leg
