* Source stack well junctions
* Magic extracts no well junction, so these stand beside the drawn stack.
* Wells are estimated for 25 um fingers and folded into the perimeter
* (area=1e-12), because the diode's series resistance scales as 1/area.
.subckt stack_source_wells psrc n1 n2 g3 vss

* n-wells off the rails to the substrate
xnwp1 vss psrc sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=83 $ 27 x 6.3 um
xnwn1 vss n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=134 $ 27 x 15 um and the keeper's well
xnwn2 vss n2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=104 $ 27 x 8.5 um and the keeper's well
xnwg3 vss g3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=70 $ 22 x 6.3 um
.ends stack_source_wells
