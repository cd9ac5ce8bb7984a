* Sink output stack
.subckt stack_sink x we g1 vh vr2 vr1 vret vss

* stack devices, mirror end first
xmn1 n1 g1 x vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ triode at 540 uA with x at 2.0 V, slow
xmn2 n2 vr1 n1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ same as mn1
xwellmn2 n1 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=848.5 $ p-well to deep n-well at vr2
xmn3 we g3 n2 n2 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58.0 as=58.0 pd=400.58 ps=400.58 $ triode at the cathodic end with g3 near vr1
xwellmn3 n2 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=1123.5 $ p-well to deep n-well at vr2

* keep n1 and n2 near their rails
xkeep1 n1 vr1 vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n1 below vr1 plus a junction
xkeep2 n2 g3 g3 g3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The string holds the mn3 p-well below vr2 when WE sits near vh. Each gate is on the
* stage's upper node, so the lower nodes follow a falling n2.
xkeepwell1 n2 n2 kw1 kw1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell2 kw1 kw1 kw2 kw2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell3 kw2 kw2 kw3 kw3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell4 kw3 kw3 kw4 kw4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell5 kw4 kw4 kw5 kw5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell6 kw5 kw5 kw6 kw6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell7 kw6 kw6 vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamp the WE-end gate
xclamplo vr1 g3 g3 g3 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide, as the high clamp
xclamphi g3 vr2 vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide so fast WE edges clamp near vr2

* divide WE onto the WE-end gate
* g3 = vret + 0.4 (WE - vret), as in the source stack
xrwe we g3 vss sky130_fd_pr__res_xhigh_po_0p35 l=4000 $ 29 MOhm
xrret g3 vret vss sky130_fd_pr__res_xhigh_po_0p35 l=2700 $ 20 MOhm, 12 MOhm seen from g3
xcouple we g3 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ WE share of the divider
xhold g3 vret sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ rail share, with the gate, clamp and resistor loads

* n-well junctions of the wells off the rails
* Wells are estimated for 25 um fingers and folded into the perimeter (area=1e-12),
* because the diode's series resistance scales as 1/area.
xnwg3 vss g3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=82 $ 22 x 6.3 um and the keeper's well
xnwkw1 vss kw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12 $ 2.4 x 3.1 um
xnwkw2 vss kw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
xnwkw3 vss kw3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
xnwkw4 vss kw4 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
xnwkw5 vss kw5 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
xnwkw6 vss kw6 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12

* add wire loads
cw_n1 n1 vss 10f
cw_n2 n2 vss 20f
cw_g3 g3 vss 10f
.ends stack_sink
