* Sink mirror with trim
.subckt sink_mirror nm x t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b th thb vbcn vr1 vss enb

* Every current-setting device is one 9/4.5 unit (4.96 uA at full scale, about
* 2.5 uA a square), each its own instance, so all share one model bin and each
* draws its own mismatch.
* A branch below one unit is a stack of units in series on one gate, which keeps
* that bin and geometry. The upper units' body effect leaves a stack of 2, 4 or 8
* 10 to 19 % short of 1/n of a unit, well inside the step budget.

* Master, 25 units
* Cascodes 9/1.5 at two units each: they set no ratio, and the short finger
* keeps the tails near 0.5 V.
xmastercasc0 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmastercasc1 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmastercasc2 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmastercasc3 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmastercasc4 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmastercasc5 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmastercasc6 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmastercasc7 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmastercasc8 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmastercasc9 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmastercasc10 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmastercasc11 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmastercasc12 nm vbcn tailm vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster0 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster1 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster2 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster3 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster4 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster5 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster6 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster7 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster8 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster9 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster10 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster11 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster12 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster13 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster14 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster15 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster16 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster17 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster18 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster19 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster20 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster21 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster22 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster23 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmaster24 tailm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* Hold nm near a threshold while enable is low
* Nothing else holds nm once the master cascode is cut. A diode rather than a
* switch keeps the lower down-path PMOS under 5.5 V when the copy current returns.
xholddiode nm nm hold vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xholdswitch hold enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Base output, 91.875 units (91.875 % of 4x): 91 units and stacks of 2, 4 and 8
xbasecasc0 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc1 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc2 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc3 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc4 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc5 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc6 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc7 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc8 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc9 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc10 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc11 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc12 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc13 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc14 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc15 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc16 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc17 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc18 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc19 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc20 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc21 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc22 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc23 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc24 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc25 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc26 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc27 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc28 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc29 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc30 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc31 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc32 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc33 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc34 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc35 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc36 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc37 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc38 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc39 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc40 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc41 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc42 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc43 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc44 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasecasc45 x vbcn tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase0 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase1 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase2 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase3 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase4 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase5 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase6 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase7 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase8 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase9 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase10 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase11 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase12 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase13 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase14 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase15 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase16 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase17 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase18 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase19 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase20 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase21 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase22 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase23 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase24 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase25 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase26 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase27 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase28 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase29 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase30 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase31 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase32 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase33 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase34 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase35 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase36 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase37 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase38 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase39 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase40 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase41 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase42 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase43 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase44 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase45 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase46 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase47 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase48 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase49 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase50 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase51 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase52 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase53 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase54 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase55 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase56 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase57 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase58 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase59 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase60 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase61 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase62 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase63 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase64 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase65 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase66 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase67 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase68 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase69 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase70 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase71 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase72 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase73 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase74 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase75 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase76 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase77 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase78 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase79 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase80 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase81 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase82 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase83 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase84 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase85 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase86 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase87 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase88 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase89 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbase90 tailb nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasehalf0 basehalf1 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasehalf1 tailb nm basehalf1 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasequarter0 basequarter1 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasequarter1 basequarter2 nm basequarter1 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasequarter2 basequarter3 nm basequarter2 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbasequarter3 tailb nm basequarter3 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbaseeighth0 baseeighth1 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbaseeighth1 baseeighth2 nm baseeighth1 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbaseeighth2 baseeighth3 nm baseeighth2 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbaseeighth3 baseeighth4 nm baseeighth3 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbaseeighth4 baseeighth5 nm baseeighth4 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbaseeighth5 baseeighth6 nm baseeighth5 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbaseeighth6 baseeighth7 nm baseeighth6 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xbaseeighth7 tailb nm baseeighth7 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* Trim branches
* Each cascode gate is switched between vbcn and ground by a vr1-level pair. The
* long pull-down keeps the pair's overlap at a trim step from dragging vbcn.

* t5, 8 units (8 %)
xcasct5_0 x gt5 tailt5 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcasct5_1 x gt5 tailt5 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcasct5_2 x gt5 tailt5 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcasct5_3 x gt5 tailt5 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort5_0 tailt5 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort5_1 tailt5 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort5_2 tailt5 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort5_3 tailt5 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort5_4 tailt5 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort5_5 tailt5 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort5_6 tailt5 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort5_7 tailt5 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xont5 vbcn t5 gt5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xofft5 gt5 t5b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* t4, 4 units (4 %)
xcasct4_0 x gt4 tailt4 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcasct4_1 x gt4 tailt4 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort4_0 tailt4 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort4_1 tailt4 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort4_2 tailt4 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort4_3 tailt4 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xont4 vbcn t4 gt4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xofft4 gt4 t4b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* t3, 2 units (2 %)
xcasct3_0 x gt3 tailt3 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort3_0 tailt3 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort3_1 tailt3 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xont3 vbcn t3 gt3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xofft3 gt3 t3b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* t2, 1 unit (1 %)
xcasct2_0 x gt2 tailt2 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort2_0 tailt2 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xont2 vbcn t2 gt2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xofft2 gt2 t2b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* t1, 2 units in series (0.5 %)
xcasct1_0 x gt1 tailt1 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort1_0 mirrort1_1 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort1_1 tailt1 nm mirrort1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xont1 vbcn t1 gt1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xofft1 gt1 t1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* t0, 4 units in series (0.25 %)
xcasct0_0 x gt0 tailt0 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort0_0 mirrort0_1 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort0_1 mirrort0_2 nm mirrort0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort0_2 mirrort0_3 nm mirrort0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrort0_3 tailt0 nm mirrort0_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xont0 vbcn t0 gt0 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xofft0 gt0 t0b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* th, 8 units in series (0.125 %, half step)
xcascth_0 x gth tailth vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrorth_0 mirrorth_1 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrorth_1 mirrorth_2 nm mirrorth_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrorth_2 mirrorth_3 nm mirrorth_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrorth_3 mirrorth_4 nm mirrorth_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrorth_4 mirrorth_5 nm mirrorth_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrorth_5 mirrorth_6 nm mirrorth_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrorth_6 mirrorth_7 nm mirrorth_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmirrorth_7 tailth nm mirrorth_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xonth vbcn th gth vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoffth gth thb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends sink_mirror
