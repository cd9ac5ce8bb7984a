* Stress probe test bench
.include stress_tiny.spice
.param low=1.0 high=0.5
v1 n1 0 pulse(0 5.2 1u 10n 10n 1u 4u)
v2 n2 0 {low}
v3 n3 0 {high}
xtiny n1 n2 n3 tiny
.control
set num_threads=1
tran 10n 4u
.endc
.include probes.spice
.end
