* Source stack well junctions
* Magic extracts no well junction, so these stand beside the drawn stack.
* Each diode has a token area (area=1e-12), because its series resistance
* scales as 1/area, and the drawn well's perimeter. Magic extracts the n-wells'
* area capacitance, and a p-well's area is folded into its perimeter.
.subckt stack_source_wells psrc n1 n2 g3 vss

* n-wells off the rails to the substrate
xnwp1 vss psrc sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=66.1
xnwn1 vss n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=91.0 $ mp2 and xkeep1 wells
xnwn2 vss n2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=81.5 $ mp3 and xkeep2 wells
xnwg3 vss g3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=56.1
.ends stack_source_wells
