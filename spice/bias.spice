* Channel bias
.subckt bias iref en enb vbn vbc ibcg ibcmp vr1 vdd vss vbcn

* Reference unit, cascoded like a DAC unit
* The bypass diode carries iref whenever the cascode is cut, so the reference pin
* never charges up. It is nearly off once the cascode runs.
xref mid vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefcasc vbn vbc mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbypass vbn vbn mid vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Metal strap from the pin to the reference net
rstrap iref vbn sky130_fd_pr__res_generic_m1 w=1 l=4

* Switched gate for the bias sinks
xgate vbn en vbs vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgateoff vbs enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Bias sinks (PMOS reference 1 uA, ibcg 1 uA, ibcmp 5 uA)
xsinkp pref vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkcg ibcg vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkcmp ibcmp vbs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS sources from vr1, 3 uA each into the cascode bias diodes
xpdiode pref pref vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoff pref en vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpvbc vbc pref vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpvbcn vbcn pref vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DAC cascode bias, about 1.5 V
* Unit drains sit near 0.45 V, above the unit's saturation voltage at every corner,
* and the reference unit's drain follows them through its own cascode.
xdvbc vbc vbc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=13 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbcoff vbc enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Sink cascode bias, about 1.5 V
xdvbcn vbcn vbcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=13 ad=0.435 as=0.435 pd=3.58 ps=3.58
xvbcnoff vbcn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Wire loads
cw_vbn vbn vss 20f
cw_vbs vbs vss 5f
cw_pref pref vss 5f
cw_vbc vbc vss 20f
cw_vbcn vbcn vss 20f
.ends bias
