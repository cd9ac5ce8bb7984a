* Stress probe test bench for passive devices and wells
.include stress_passives.spice
.param mid=1.0 low=2.0 well=-0.2 vlogic=1.8
vtop top 0 pulse(0 6 1u 10n 10n 1u 4u)
vmid mid 0 {mid}
vlow low 0 {low}
vwell well 0 {well}
xp top mid low well passives
.control
set num_threads=1
tran 10n 4u
.endc
.include probes.spice
.end
