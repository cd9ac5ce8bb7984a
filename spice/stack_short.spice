* Return short stack
.subckt stack_short vret we gs gsb short_on vh vr2 vr1 vss pw1 pw3 n1 g3 kw1 kw2 kw3 kw4 kw5 kw6

* stack devices, return end first
* ms2 is a PMOS. It blocks whenever WE falls below vr1, where no NMOS with a tier-1
* gate can stay off, and ms1 blocks whenever WE rises above vret.
xms1 n1 g1 vret pw1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 150 ohm with g1 at vr2
xbody1a pw1 n1 vret pw1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ body to the lower terminal
xbody1b pw1 vret n1 pw1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 n2 g2 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 150 ohm near vret
xms3 we g3 n2 pw3 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ about 150 ohm with g3 at vr2
xbody3a pw3 we n2 pw3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ body to the lower terminal
xbody3b pw3 n2 we pw3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the ms2 gate
* Closed, g2 sits a threshold below vr1, so closing on a WE near 0 V never leaves ms2
* holding n1 at vr1 + Vt. The gsb edge moves g2 ahead of g1.
xg2kick g2 gsb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 1.1 V of the gsb edge
xg2hold g2 vr1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ also takes the ms2 gate kick when an open WE swings n1 and n2
xg2up g2 short_on vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the pull-down when closed
xg2level g2 g2 vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2down g2 short_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1.5 uA while closed

* drive the gates from gs and gsb
xdrvg1p g1 gsb gs gs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the g3 pull
xdrvg1n g1 gsb vr1 vr1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The ms3 drive is slow, so WE follows g3 when the short closes on a far WE.
xdrvg3 g3 gsb gs vr2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ n-well at vr2, g3 may sit above gs
* The hold capacitor's rail plate hp sits at vr1 while the short is open, and at vr2
* while closed, so opening moves g3 from vr2 to near its divider level at once.
xhpn hp gsb vr1 vr1 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ holds hp near vr1 when a fast WE fall pulls g3 down
xhpp hp gsb vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise at closing, as slow as the g3 pull
xhpclamp hp vr2 vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ junction: while closed hp is held only weakly
xclamplo vr1 g3 g3 g3 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xclamphi g3 vr2 vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide, so a fast WE rise after opening leaves g3 near vr2

* keep n2 below vr2
* The string holds the ms3 p-well below vr2 when WE sits near vh. Each gate is on the
* stage's upper node, so the lower nodes follow a falling n2.
xkeepwell1 n2 n2 kw1 kw1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell2 kw1 kw1 kw2 kw2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell3 kw2 kw2 kw3 kw3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell4 kw3 kw3 kw4 kw4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell5 kw4 kw4 kw5 kw5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell6 kw5 kw5 kw6 kw6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell7 kw6 kw6 vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divide WE onto the WE-end gate
* Open, g3 = vret + (WE - vret) / 3, which spans vr1 to vr2 as WE spans the supply.
* Every divider resistor is drawn from equal snakes of 2233 um, 16 MOhm each.
xrwe1 we wej vss sky130_fd_pr__res_xhigh_po_0p35 l=2233
xrwe2 wej g3 vss sky130_fd_pr__res_xhigh_po_0p35 l=2233
xrret g3 vret vss sky130_fd_pr__res_xhigh_po_0p35 l=2230
* The snakes' own 0.31 pF holds the joint of xrwe for microseconds, while an open WE
* slews the supply in 40 ns. xjwe carries the joint about 0.4 of a WE edge, so that
* neither snake spans more than 5.5 V. A larger share holds g3 up for longer after
* an edge, and with it ms3's p-well.
xjwe wej we sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.21 pF
* The coupling and hold capacitors are 13 and 22 equal units of 4.9 x 4.9 um, in common
* centroid. Fast edges see a WE share of about 0.4, above the resistors' third, so that
* the gate pulls ms3's source up with a fast WE rise before its drain runs 5.5 V ahead.
* A share any higher forward-biases ms3's p-well on the fast edges of an open WE.
* xtrim adds about a quarter of a unit, which brings the slow corner's ratios inside their
* limits now that the joint pulls g3 towards WE after an edge.
xtrim we g3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcouple1 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xcouple2 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xcouple3 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xcouple4 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xcouple5 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xcouple6 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xcouple7 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xcouple8 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xcouple9 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xcouple10 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xcouple11 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xcouple12 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xcouple13 we g3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold1 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold2 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold3 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold4 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold5 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold6 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold7 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold8 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold9 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold10 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold11 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold12 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold13 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold14 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold15 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold16 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold17 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold18 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold19 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold20 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold21 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xhold22 g3 hp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* return the opening charge
* Opening drops g3 by 2.4 V and pulls 1.3 pC out of WE through xcouple. The rising
* gsb edge puts it back through a series pair whose midpoint a divider of the same
* ratio holds halfway between WE and gsb, so that neither capacitor carries more
* than half of WE - gsb (4.47 V at 13.4 V).
xcompwe we cm sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.36 pF in series with its twin
xcompgs cm gsb sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xrcmwe1 we cmj vss sky130_fd_pr__res_xhigh_po_0p35 l=2233 $ 33 MOhm in all, 0.1 uA into WE during calibration
xrcmwe2 cmj cm vss sky130_fd_pr__res_xhigh_po_0p35 l=2233
xrcmgs cm gsb vss sky130_fd_pr__res_xhigh_po_0p35 l=4470 $ two snakes, which span at most half of WE - gsb
* xjcm carries the joint of xrcmwe about 0.6 of a WE edge, as xjwe does for xrwe.
xjcm cmj we sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF
.ends stack_short
