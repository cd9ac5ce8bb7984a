* Stress probe test bench, devices at the top level
.include stress_tiny.spice
.param low=1.0 high=0.5
v1 n1 0 pulse(0 5.2 1u 10n 10n 1u 4u)
v2 n2 0 {low}
v3 n3 0 {high}
xa n1 n2 mid inner
xb mid n3 n1 inner
xwell mid n3 sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=10
.control
set num_threads=1
tran 10n 4u
.endc
.include probes.spice
.end
