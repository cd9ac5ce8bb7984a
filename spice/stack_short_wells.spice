* Short stack well junctions
* Magic extracts no well junction, so these stand beside the drawn stack.
* Each diode has a token area (area=1e-12), because its series resistance
* scales as 1/area, and the drawn well's perimeter. Magic extracts the n-wells'
* area capacitance, and a p-well's area is folded into its perimeter.
.subckt stack_short_wells pw1 pw3 n1 g3 gs kw1 kw2 kw3 kw4 kw5 kw6 vr2 vr1 vss

* p-wells of ms1, ms3 and the ms1 gate drive to their deep n-well at vr2
xwell1 pw1 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=335 $ 72.6 um and 257 um2 drawn
xwell3 pw3 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=427 $ 79.0 um and 341 um2
xwelldrv vr1 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=289 $ 69.5 um and 215 um2

* n-wells off the rails to the substrate
xnwn1 vss n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=35.3
xnwg3 vss g3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=32.1
xnwgs vss gs sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=19.8
xnwkw1 vss kw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12.8
xnwkw2 vss kw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12.8
xnwkw3 vss kw3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12.8
xnwkw4 vss kw4 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12.8
xnwkw5 vss kw5 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12.8
xnwkw6 vss kw6 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12.8
.ends stack_short_wells
