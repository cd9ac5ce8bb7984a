* Switch case: 4 um2 of gate from two copies

.subckt switch_case a b g vss
xsw a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends switch_case
