* Sink mirror with trim
.subckt sink_mirror nm x t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b th thb vbcn vr1 vss enb

* Every mirror branch is built from 25/1.5 fingers, 0.62 uA each at full scale.
* Instances stay between 25 um and 1000 um of total width, so every branch uses
* the same model bin. Cascodes are 25/1.5 fingers at about 64 mirror fingers each.

* Master, 200 fingers
xmastercasc nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=75 l=1.5 nf=3 ad=21.75 as=21.75 pd=151.74 ps=151.74
xmaster0 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1.5 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2
xmaster1 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1.5 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2
xmaster2 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1.5 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2
xmaster3 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1.5 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2
xmaster4 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1.5 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2

* Hold the master input near a threshold while enable is low
* Nothing else holds it once the master cascode is cut, and it would leak up
* towards the tier 1 rails. A diode rather than a plain switch keeps it high enough
* that the lower down-path PMOS stays under 5.5 V when the copy current returns.
xholddiode nm nm hold vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xholdswitch hold enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Base output, 735 fingers (91.875 % of 4x)
xbasecasc x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=275 l=1.5 nf=11 ad=79.75 as=79.75 pd=556.38 ps=556.38
xbase0 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase1 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase2 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase3 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase4 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase5 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase6 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase7 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase8 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase9 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase10 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase11 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase12 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase13 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase14 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase15 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase16 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase17 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase18 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase19 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3
xbase20 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=875 l=1.5 nf=35 ad=253.75 as=253.75 pd=1770.3 ps=1770.3

* Trim branches
* Each branch's cascode gate is switched between vbcn and ground by a vr1-level
* pair. The pull-down is long, so the pair's overlap at a trim step barely drags vbcn.

* t5, 64 fingers (8 %)
xcasct5 x gt5 tailt5 vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmirrort5a tailt5 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=1.5 nf=32 ad=232 as=232 pd=1618.56 ps=1618.56
xmirrort5b tailt5 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=1.5 nf=32 ad=232 as=232 pd=1618.56 ps=1618.56
xont5 vbcn t5 gt5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xofft5 gt5 t5b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* t4, 32 fingers (4 %)
xcasct4 x gt4 tailt4 vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmirrort4 tailt4 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=1.5 nf=32 ad=232 as=232 pd=1618.56 ps=1618.56
xont4 vbcn t4 gt4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xofft4 gt4 t4b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* t3, 16 fingers (2 %)
xcasct3 x gt3 tailt3 vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmirrort3 tailt3 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1.5 nf=16 ad=116 as=116 pd=809.28 ps=809.28
xont3 vbcn t3 gt3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xofft3 gt3 t3b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* t2, 8 fingers (1 %)
xcasct2 x gt2 tailt2 vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmirrort2 tailt2 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1.5 nf=8 ad=58 as=58 pd=404.64 ps=404.64
xont2 vbcn t2 gt2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xofft2 gt2 t2b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* t1, 4 fingers (0.5 %)
xcasct1 x gt1 tailt1 vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmirrort1 tailt1 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1.5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xont1 vbcn t1 gt1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xofft1 gt1 t1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* t0, 2 fingers (0.25 %)
xcasct0 x gt0 tailt0 vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmirrort0 tailt0 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1.5 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
xont0 vbcn t0 gt0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xofft0 gt0 t0b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* th, 1 finger (0.125 %, half step)
xcascth x gth tailth vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmirrorth tailth nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xonth vbcn th gth vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoffth gth thb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Wire loads
cw_nm nm vss 100f
cw_x x vss 50f
cw_vbcn vbcn vss 30f
cw_tailm tailm vss 20f
cw_tailb tailb vss 50f
.ends sink_mirror
