* Sink stack well junctions
* Magic extracts no well junction, so these stand beside the drawn stack.
* Wells are estimated for 25 um fingers and folded into the perimeter
* (area=1e-12), because the diode's series resistance scales as 1/area.
.subckt stack_sink_wells n1 n2 g3 kw1 kw2 kw3 kw4 kw5 kw6 vr2 vss

* p-wells of mn2 and mn3 to their deep n-well at vr2
xwellmn2 n1 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=848.5
xwellmn3 n2 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=1123.5

* n-wells off the rails to the substrate
xnwg3 vss g3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=82 $ 22 x 6.3 um and the keeper's well
xnwkw1 vss kw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12 $ 2.4 x 3.1 um
xnwkw2 vss kw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
xnwkw3 vss kw3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
xnwkw4 vss kw4 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
xnwkw5 vss kw5 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
xnwkw6 vss kw6 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
.ends stack_sink_wells
