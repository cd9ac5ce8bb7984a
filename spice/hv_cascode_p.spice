* Down-path cascode
.subckt hv_cascode_p pcopy nm vr1 vr2 vss

* Upper and lower PMOS, each in its own n-well
* Both run near weak inversion, so the lower source stays close to vr1 + |Vt| and
* the lower device keeps its drop under 5.5 V while the master input starts from 0 V.
xupper mid vr2 pcopy pcopy sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=58 as=58 pd=404.64 ps=404.64
xlower nm vr1 mid mid sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=58 as=58 pd=404.64 ps=404.64

* keep pcopy and mid near their rails while enable is low
xkeepcopy vr2 pcopy pcopy pcopy sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pcopy above vr2 less a junction
xkeepmid vr1 mid mid mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mid above vr1 less a junction
* At enable pcopy rises ahead of mid, so mid follows it through a capacitor.
xfollow pcopy mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* n-well junctions
* Wells are folded into the perimeter (area=1e-12), as in the stacks.
xnwupper vss pcopy sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=102 $ 27 x 10.6 um
xnwlower vss mid sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=102 $ 27 x 10.6 um

* Wire loads
cw_mid mid vr1 20f
.ends hv_cascode_p
