* Sink output stack
.subckt stack_sink x we g1 vh vr2 vr1 vret vss n1 n2 g3 kw1 kw2 kw3 kw4 kw5 kw6

* stack devices, mirror end first
xmn1 n1 g1 x vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ triode at 540 uA with x at 2.0 V, slow
xmn2 n2 vr1 n1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ same as mn1
xmn3 we g3 n2 n2 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58.0 as=58.0 pd=400.58 ps=400.58 $ triode at the cathodic end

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
* g3 = vret + (WE - vret) / 3 meets vr2 as WE meets vh, so that mn3, a source
* follower with WE near vh, holds its p-well just below the deep n-well.
xrwe1 we wej vss sky130_fd_pr__res_xhigh_po_0p35 l=2235 $ one snake, 16 MOhm
xrwe2 wej g3 vss sky130_fd_pr__res_xhigh_po_0p35 l=2235
xrret g3 vret vss sky130_fd_pr__res_xhigh_po_0p35 l=2235
* The snakes' own 0.31 pF holds the joint of xrwe for microseconds, while an open
* WE slews the supply in 40 ns. xjwe carries the joint about 0.45 of a WE edge, so
* that neither snake spans more than 5.5 V.
xjwe wej we sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF
* The coupling and hold capacitors are 4 and 9 equal units of 10 x 10 um, in common
* centroid. Their WE share of 0.31 lies below the resistors' third, and mn3's gate
* coupling to WE brings the fast ratio a few percent above the DC ratio. Any more
* lets n2 follow g3 above vr2 on a fast WE rise and forward-biases mn3's p-well.
xcouple1 we g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcouple2 we g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcouple3 we g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcouple4 we g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhold1 g3 vret sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhold2 g3 vret sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhold3 g3 vret sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhold4 g3 vret sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhold5 g3 vret sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhold6 g3 vret sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhold7 g3 vret sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhold8 g3 vret sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhold9 g3 vret sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* The joint now pulls g3 towards WE after an edge, and xtrim takes back the 1.5 % that
* this adds to the fast ratio.
xtrim g3 vret sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends stack_sink
