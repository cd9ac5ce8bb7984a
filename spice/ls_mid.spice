* Level shifter to the vr1-vr2 tier
.subckt ls_mid in out outb vr2 vr1 vdd vss

* invert the input on vdd
xinn inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thick oxide, so Miller kicks cannot overstress it
xinp inb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set and reset the vr1 latch
xsetn latb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, limits the kick on the latch node
xrstn lat inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatp latb lat vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, L=4
xlatbp lat latb vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the crossing pairs from the fast edge of each latch node
* The pull-down is a PMOS, so a driver stops near 1.5 V and the crossing PMOS never
* sees its drain fall to ground while its source still sits a threshold above vr1.
xinvbn latbi latb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvbp latbi latb vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvan lati lat vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvap lati lat vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvbp nodeb latbi vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stiff high level
xdrvbd vss latb nodeb vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the crossing current
xdrvap node lati vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvad vss lat node vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross into the upper tier
* The gate-at-vr1 pair passes a pull-down only while its driver is low,
* and its own n-well and p-well keep every junction inside one tier.
xdnb crossb vr1 nodeb nodeb sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ wide, so Vgs stays near Vt
xupb crossb vr1 midb midb sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdna cross vr1 node node sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xupa cross vr1 mid mid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold the upper tier state
xmidp mid midb vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, L=6
xmidbp midb mid vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmidn mid midb vr1 vr1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than xmidp near vr1 + Vt, so the latch trips
xmidbn midb mid vr1 vr1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer mid to out
xpren prel mid vr1 vr1 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprep prel mid vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutn out prel vr1 vr1 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 pF in about 10 ns, slow
xoutp out prel vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* buffer midb to outb
xprebn prelb midb vr1 vr1 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprebp prelb midb vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutbn outb prelb vr1 vr1 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoutbp outb prelb vr2 vr2 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* model the isolated p-wells on their deep n-wells
* Each well area is folded into an equivalent perimeter (area=1e-12). The kit diode's
* series resistance scales as 1/area, and at the drawn area its 1e11 S corrupts the solution.
xpwa node vr1 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=76 $ 48 um2, 28 um
xpwb nodeb vr1 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=76
xpwm vr1 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=166 $ 120 um2, 46 um

* model the n-wells of the crossing PMOS, each tied to its source
xnwmid vss mid sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=15 $ 4 x 3.1 um
xnwmidb vss midb sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=15

* add the estimated wire loads
cw_inb inb vss 2f
cw_lat lat vss 3f
cw_latb latb vss 3f
cw_lati lati vss 2f
cw_latbi latbi vss 2f
cw_node node vss 3f
cw_nodeb nodeb vss 3f
cw_cross cross vss 2f
cw_crossb crossb vss 2f
cw_mid mid vss 3f
cw_midb midb vss 3f
cw_prel prel vss 4f
cw_prelb prelb vss 4f
cw_out out vss 10f
cw_outb outb vss 10f
.ends ls_mid
