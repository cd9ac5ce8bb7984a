* Sink mirror case: 81 um2 of gate

.subckt sink_mirror nm x vss
xmaster nm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xout x nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
.ends sink_mirror
