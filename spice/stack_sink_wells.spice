* Sink stack well junctions
* Magic extracts no well junction, so these stand beside the drawn stack.
* Each diode has a token area (area=1e-12), because its series resistance
* scales as 1/area, and the drawn well's perimeter. Magic extracts the n-wells'
* area capacitance, and a p-well's area is folded into its perimeter.
.subckt stack_sink_wells n1 n2 g3 kw1 kw2 kw3 kw4 kw5 kw6 vr2 vss

* p-wells of mn2 and mn3 to their deep n-well at vr2
xwellmn2 n1 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=301 $ 61.3 um and 235 um2 drawn
xwellmn3 n2 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=368 $ 69.2 um and 293 um2

* n-wells off the rails to the substrate
xnwg3 vss g3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=49.5 $ xclamplo and xkeep2
xnwkw1 vss kw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=10.2
xnwkw2 vss kw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=10.2
xnwkw3 vss kw3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=10.2
xnwkw4 vss kw4 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=10.2
xnwkw5 vss kw5 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=10.2
xnwkw6 vss kw6 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=10.2
.ends stack_sink_wells
