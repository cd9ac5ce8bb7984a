* Source mirror
.subckt pmirror pm psrc pcopy vh vr2 vss

* Mirror units are four 25/5 fingers (15.5 uA a finger at full scale), and cascode
* units four 25/3 fingers. Each cascode sits in its own n-well with its body at its
* source, which keeps the output cascode within 5.5 V with psrc down at 8 V.

* Master, stacked diodes
xmastera gate gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xmasterb gate gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xmastercasc pm pm gate gate sky130_fd_pr__pfet_g5v0d10v5 w=100 l=3 nf=4 ad=29 as=29 pd=202.32 ps=202.32

* Source output, 4x
xsourcea tailsrc gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xsourceb tailsrc gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xsourcec tailsrc gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xsourced tailsrc gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xsourcee tailsrc gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xsourcef tailsrc gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xsourceg tailsrc gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xsourceh tailsrc gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xsourcecasca psrc pm tailsrc tailsrc sky130_fd_pr__pfet_g5v0d10v5 w=100 l=3 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xsourcecascb psrc pm tailsrc tailsrc sky130_fd_pr__pfet_g5v0d10v5 w=100 l=3 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xsourcecascc psrc pm tailsrc tailsrc sky130_fd_pr__pfet_g5v0d10v5 w=100 l=3 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xsourcecascd psrc pm tailsrc tailsrc sky130_fd_pr__pfet_g5v0d10v5 w=100 l=3 nf=4 ad=29 as=29 pd=202.32 ps=202.32

* Copy to the sink, 1x
xcopya tailcopy gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xcopyb tailcopy gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=100 l=5 nf=4 ad=29 as=29 pd=202.32 ps=202.32
xcopycasc pcopy pm tailcopy tailcopy sky130_fd_pr__pfet_g5v0d10v5 w=100 l=3 nf=4 ad=29 as=29 pd=202.32 ps=202.32

* n-well junctions of the cascode wells
* Wells are folded into the perimeter (area=1e-12), as in the stacks. The output
* cascodes share one well.
xnwgate vss gate sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=128 $ 27 x 16.3 um
xnwtailsrc vss tailsrc sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=414 $ 108 x 16.3 um
xnwtailcopy vss tailcopy sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=128 $ 27 x 16.3 um

* Wire loads
cw_gate gate vh 50f
cw_tailsrc tailsrc vh 20f
cw_tailcopy tailcopy vh 10f
cw_psrc psrc vh 30f
cw_pcopy pcopy vh 20f
.ends pmirror
