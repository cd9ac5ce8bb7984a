* Up-path cascode
.subckt hv_cascode_n sum pm ibcg vr1 vr2 vdd vss

* Common-gate bias
* The replica (one finger of the common-gate device) runs at that device's density
* at code 1, so sum sits at the level diode's voltage there and about 0.15 V lower
* at full scale.
xbiasdiode ibcg ibcg vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiascopy gcg ibcg vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica gcg gcg level vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xlevel level level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=9 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Common-gate stage, wide for a small gate swing over the codes
xcg n1 gcg sum vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=29 as=29 pd=202.32 ps=202.32

* Isolated cascodes, body at own source, deep n-wells at vr1 and vr2
* The well diodes are given a token area. Their area term carries a series
* resistance so small that this ngspice loses DC current in it, which corrupts
* every high-impedance node at code 0. The floor capacitance sits beside them.
xiso1 n2 vr1 n1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xwell1 n1 vr1 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=90
cwell1 n1 vr1 100f
xiso2 pm vr2 n2 n2 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xwell2 n2 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=90
cwell2 n2 vr2 100f

* Wire loads
cw_gcg gcg vss 10f
cw_n1 n1 vss 20f
cw_n2 n2 vss 20f
cw_pm pm vss 50f
.ends hv_cascode_n
