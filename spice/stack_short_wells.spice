* Short stack well junctions
* Magic extracts no well junction, so these stand beside the drawn stack.
* Wells are estimated for 25 um fingers and folded into the perimeter
* (area=1e-12), because the diode's series resistance scales as 1/area.
.subckt stack_short_wells pw1 pw3 n1 g3 gs kw1 kw2 kw3 kw4 kw5 kw6 vr2 vr1 vss

* p-wells of ms1, ms3 and the ms1 gate drive to their deep n-well at vr2
xwell1 pw1 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=133.5
xwell3 pw3 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=353.5
xwelldrv vr1 vr2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=28.5

* n-wells off the rails to the substrate
xnwn1 vss n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=61 $ 22 x 4.2 um
xnwg3 vss g3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=57 $ 22 x 3.1 um
xnwgs vss gs sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=19 $ 2.4 x 6.6 um
xnwkw1 vss kw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12 $ 2.4 x 3.1 um
xnwkw2 vss kw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
xnwkw3 vss kw3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
xnwkw4 vss kw4 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
xnwkw5 vss kw5 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
xnwkw6 vss kw6 sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=12
.ends stack_short_wells
