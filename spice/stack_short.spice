* Return short stack
.subckt stack_short vret we gs gsb vh vr2 vr1 vss

* stack devices, return end first
* ms2 is a PMOS with its gate at vr1. It blocks whenever WE falls below vr1, where no NMOS
* with a tier-1 gate can stay off, and ms1 blocks whenever WE rises above vret.
xms1 n1 g1 vret pw1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 150 ohm with g1 at vr2
xbody1a pw1 n1 vret pw1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ body to the lower terminal
xbody1b pw1 vret n1 pw1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwell1 pw1 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=133.5
xms2 n2 vr1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 150 ohm near vret
xms3 we g3 n2 pw3 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ about 150 ohm with g3 at vr2
xbody3a pw3 we n2 pw3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ body to the lower terminal
xbody3b pw3 n2 we pw3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwell3 pw3 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=353.5

* drive the gates from gs and gsb
xdrvg1p g1 gsb gs gs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow as the g3 pull, so an open WE near 0 V can follow n1 up when the short closes
xdrvg1n g1 gsb vr1 vr1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwelldrv vr1 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=28.5
* The ms3 drive is slow, so WE follows g3 when the short closes on a far WE.
xdrvg3 g3 gsb gs vr2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ n-well at vr2, g3 may sit above gs
* The hold capacitor's rail plate hp sits at vr1 while the short is open, as the divider needs.
* While closed it sits at vr2, so opening drops it by vr2 - vr1 and moves g3 from vr2 to near
* its divider level at once. Left to the strings, g3 stays near vr2 for hundreds of microseconds,
* and a WE edge right after opening lifts it, n2 and the ms3 p-well above vr2.
xhpn hp gsb vr1 vr1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall at opening
xhpp hp gsb vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise at closing, as slow as the g3 pull
xhpclamp hp vr2 vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ junction: while closed hp is held only weakly, and a WE edge carried through both capacitors would lift it past vr2
xclamplo vr1 g3 g3 g3 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xclamphi g3 vr2 vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide, so a fast WE rise after opening leaves g3 near vr2

* keep n2 below vr2
* The string sinks the small current that holds the ms3 p-well below vr2 when WE sits near vh.
xkeepwell1 n2 kw1 kw1 kw1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell2 kw1 kw2 kw2 kw2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell3 kw2 kw3 kw3 kw3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell4 kw3 kw4 kw4 kw4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell5 kw4 kw5 kw5 kw5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell6 kw5 kw6 kw6 kw6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepwell7 kw6 vr1 vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divide WE onto the WE-end gate
* Matched diode strings hold g3 halfway between WE and the lower tier rail, and the
* capacitor pair holds the same ratio for fast WE edges, so g3 reaches vr2 only when WE reaches vh.
xup1 we up1 up1 up1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 7 junctions, matched to the pull string
xup2 up1 up2 up2 up2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xup3 up2 up3 up3 up3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xup4 up3 up4 up4 up4 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xup5 up4 up5 up5 up5 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xup6 up5 up6 up6 up6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xup7 up6 g3 g3 g3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpull1 g3 pd1 pd1 pd1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to the up string
xpull2 pd1 pd2 pd2 pd2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpull3 pd2 pd3 pd3 pd3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpull4 pd3 pd4 pd4 pd4 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpull5 pd4 pd5 pd5 pd5 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpull6 pd5 pd6 pd6 pd6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpull7 pd6 gs gs gs sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdown1 g3 dn1 dn1 dn1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bounds g3 above WE while WE is low
xdown2 dn1 dn2 dn2 dn2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdown3 dn2 dn3 dn3 dn3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdown4 dn3 dn4 dn4 dn4 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdown5 dn4 dn5 dn5 dn5 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdown6 dn5 dn6 dn6 dn6 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdown7 dn6 we we we sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcouple we g3 sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ WE share about 0.38, hold share about 0.56, so opening moves g3 from vr2 to about vret - 0.3 V and a WE edge from vret to vh brings it back to vr2
xhold g3 hp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ rail share, includes the WE-end gate load

* add wire loads
cw_n1 n1 vss 10f
cw_n2 n2 vss 10f
cw_g3 g3 vss 10f
cw_hp hp vss 5f
.ends stack_short
