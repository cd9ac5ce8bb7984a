* Source output stack
.subckt stack_source psrc we g1 vh vr2 vr1 vret vss n1 n2 g3

* stack devices, mirror end first
xmp1 n1 g1 psrc psrc sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ about 0.1 V in triode at 496 uA, slow
xmp2 n2 vr2 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 ad=87.0 as=87.0 pd=600.58 ps=600.58 $ three times mp1: at turn-on into a low WE its Vsg, and with it n1, stays low
xmp3 we g3 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ low Vsg step on turn-on into a low WE

* keep n1 and n2 near their rails
xkeep1 vr2 n1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n1 above vr2 less a junction
xkeep2 g3 n2 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n2 above g3 less a junction

* clamp the WE-end gate
xclamplo vr1 g3 g3 g3 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide, as the high clamp
xclamphi g3 vr2 vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide so fast WE edges clamp near vr2

* divide WE onto the WE-end gate
* g3 = vret + 0.4 (WE - vret) at DC and for fast edges alike, so no WE edge takes g3
* far outside vr1 to vr2.
xrwe1 we wej1 vss sky130_fd_pr__res_xhigh_po_0p35 l=1350 $ one of three snakes, 29 MOhm in all
xrwe2 wej1 wej2 vss sky130_fd_pr__res_xhigh_po_0p35 l=1350
xrwe3 wej2 g3 vss sky130_fd_pr__res_xhigh_po_0p35 l=1350
xrret g3 vret vss sky130_fd_pr__res_xhigh_po_0p35 l=2700 $ two snakes, 20 MOhm, 12 MOhm seen from g3
xcouple we g3 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=5 $ WE share of the divider, five units
xhold g3 vret sky130_fd_pr__cap_mim_m3_1 w=9 l=9 m=6 $ rail share, six units, with the gate, clamp and resistor loads
* The snakes' own 0.19 pF holds each joint of xrwe for microseconds, while an open
* WE slews the supply in 40 ns. xjwe1 and xjwe2 carry the joints about 0.6 and 0.4
* of a WE edge, so that no snake spans more than 5.5 V.
xjwe1 wej1 we sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ 0.27 pF
xjwe2 wej2 we sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ 0.12 pF
* The joints now pull g3 towards WE after an edge, and xtrim takes back the 3 % that
* this adds to the fast ratio.
xtrim g3 vret sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
.ends stack_source
