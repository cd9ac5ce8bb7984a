* Wells case: junctions only, no area of its own

.subckt wells_case pw nw vss
xpw pw nw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=40
xnw vss nw sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=40
.ends wells_case
