* Mirror case: 11 um2 of gate, 100 um2 of MIM, 35 um2 of poly resistor

.subckt mirror_case in out vss
xm1 in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2
xm2 out in vss vss
+ sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcap in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xres in out vss sky130_fd_pr__res_xhigh_po_0p35 l=100 $ 35 um2
xwell vss in sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=20
rstrap in out sky130_fd_pr__res_generic_m1 w=1 l=4
cw_in in vss 20f
.ends mirror_case

.subckt unused a b
xbig a b b b sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=10
.ends unused
