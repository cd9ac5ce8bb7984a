* Down-path cascode
.subckt hv_cascode_p pcopy nm vr1 vr2

* Upper and lower PMOS, each in its own n-well
* Both run near weak inversion, so the lower source stays close to vr1 + |Vt| and
* the lower device keeps its drop under 5.5 V while the master input starts from 0 V.
xupper mid vr2 pcopy pcopy sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=58 as=58 pd=404.64 ps=404.64
xlower nm vr1 mid mid sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=58 as=58 pd=404.64 ps=404.64

* Wire loads
cw_mid mid vr1 20f
.ends hv_cascode_p
