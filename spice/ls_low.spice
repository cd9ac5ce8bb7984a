* Level shifter to vr1
.subckt ls_low in out outb vr1 vdd vss

* invert the input on vdd
xinn inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thick oxide, so Miller kicks cannot overstress it
xinp inb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set and reset the vr1 latch
xsetn latb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, limits the kick on the latch node
xrstn lat inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatp latb lat vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, L=4
xlatbp lat latb vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer lat to out
xpren prel lat vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprep prel lat vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn out prel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 pF in about 10 ns, slow
xoutp out prel vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* buffer latb to outb
xprebn prelb latb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprebp prelb latb vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutbn outb prelb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutbp outb prelb vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* add the estimated wire loads
cw_inb inb vss 2f
cw_lat lat vss 3f
cw_latb latb vss 3f
cw_prel prel vss 5f
cw_prelb prelb vss 5f
cw_out out vss 10f
cw_outb outb vss 10f
.ends ls_low
