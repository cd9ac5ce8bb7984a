* Source output stack
.subckt stack_source psrc we g1 vh vr2 vr1 vss

* stack devices, mirror end first
xmp1 n1 g1 psrc psrc sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ about 0.1 V in triode at 496 uA, slow
xmp2 n2 vr2 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 ad=87.0 as=87.0 pd=600.58 ps=600.58 $ three times mp1: at turn-on into a low WE its Vsg, and with it n1, stays low
xmp3 we g3 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ low Vsg step on turn-on into a low WE

* keep n1 and n2 near their rails
xkeep1 vr2 n1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n1 above vr2 less a junction
xkeep2 g3 n2 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n2 above g3 less a junction

* clamp the WE-end gate
xclamplo vr1 g3 g3 g3 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide, as the high clamp: a fast WE fall with the source off pushes g3 down through the coupling capacitor
xclamphi g3 vr2 vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide so fast WE edges clamp near vr2

* divide WE onto the WE-end gate
* Matched diode strings hold g3 halfway between WE and the lower tier rail, and the
* capacitor pair holds the same ratio for fast WE edges, so g3 reaches vr2 only when WE reaches vh.
xup1 we up1 up1 up1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7 junctions, matched to the pull string
xup2 up1 up2 up2 up2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup3 up2 up3 up3 up3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup4 up3 up4 up4 up4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup5 up4 up5 up5 up5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup6 up5 up6 up6 up6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup7 up6 g3 g3 g3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull1 g3 pd1 pd1 pd1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the up string
xpull2 pd1 pd2 pd2 pd2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull3 pd2 pd3 pd3 pd3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull4 pd3 pd4 pd4 pd4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull5 pd4 pd5 pd5 pd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull6 pd5 pd6 pd6 pd6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull7 pd6 vr1 vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown1 g3 dn1 dn1 dn1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bounds g3 above WE while WE is low
xdown2 dn1 dn2 dn2 dn2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown3 dn2 dn3 dn3 dn3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown4 dn3 dn4 dn4 dn4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown5 dn4 dn5 dn5 dn5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown6 dn5 dn6 dn6 dn6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown7 dn6 we we we sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple we g3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ WE share of the divider
xhold g3 vr1 sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ rail share, includes the WE-end gate load

* add wire loads
cw_n1 n1 vss 10f
cw_n2 n2 vss 10f
cw_g3 g3 vss 10f
.ends stack_source
