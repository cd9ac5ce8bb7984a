* Stress probe test bench for a drawn divider leg
.include stress_extracted.spice
.param start=1.0 step=6 bottom=2.0
* the joint starts at the middle of its ends and holds it through the step
vtop top 0 pulse(0 {step} 1u 10n 10n 1u 4u)
vbottom bottom 0 {bottom}
vground vss 0 0
xleg top bottom vss leg
.ic v(xleg.net_12_34_56_78)={start}
.control
set num_threads=1
tran 10n 4u uic
.endc
.include probes.spice
.end
