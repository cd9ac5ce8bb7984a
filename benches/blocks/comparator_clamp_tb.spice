* Comparator clamp testbench
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/ls_low.spice
.csparam vlg={vlogic}

* supplies through their source impedances
vsup sup 0 {vdd}
evr1 vr1s 0 sup 0 {1/3}
rvr1 vr1s vr1f 10
cvr1 vr1f 0 100n
vm_vr1 vr1f vr1 0
vlog lgs 0 {vlogic}
rvdd lgs vddf 1
vm_vdd vddf vdd 0

* bias sink of 5 uA, as the bias block draws it from ib
vbias bsup 0 {vlogic}
iref bsup nbias 5u
xbref nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbsnk ibs nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_ib ib ibs 0

* cal from 1.8 V logic through ls_low, preset and strobe idle
vcal calsrc 0 pwl(0 0 0.5u 0 0.505u {vlogic} 11u {vlogic} 11.005u 0)
rcal calsrc calin 1k
xlscal calin cal calb vr1 vdd 0 ls_low
xlspre 0 pre preb vr1 vdd 0 ls_low
vstb stb 0 0

* x node: 3 pF, +100 uA then -100 uA with cal high
cx x 0 3p
ix 0 x pwl(0 0 2u 0 2.01u 100u 6u 100u 6.01u -100u 10u -100u 10.01u 0)

* with cal low, a bench switch walks x from 0.2 V to vr1 - 0.2 V
vdrive drv 0 pwl(0 0.2 14u 0.2 14.01u 2 16u 2 16.01u {vdd/3-0.2})
vm_drv drv drvm 0
sdrv drvm x swc 0 swmod
vswc swc 0 pwl(0 0 11.9u 0 11.91u 1)
.model swmod sw vt=0.5 ron=100 roff=1e12

* block and the logic gate it drives
x1 x cal calb pre preb stb out ib vr1 vdd 0 comparator
cl_out out 0 5f

.save v(x) v(x1.vcm) i(vm_drv) i(vm_vr1)
.option method=gear
.tran 2n 18u

.control
set num_threads=1
echo "comparator_clamp_tb: +100 uA and -100 uA into x with cal high, then x walked with cal low"
run
meas tran x_clamp_high find v(x) at=5.9u
meas tran x_max_high max v(x) from=2u to=6u
meas tran x_clamp_low find v(x) at=9.9u
meas tran x_min_low min v(x) from=6u to=10u
print x_clamp_high x_max_high x_clamp_low x_min_low

* x leakage with cal low, current into the block
meas tran i_leak_0v2 avg i(vm_drv) from=13u to=13.9u
meas tran i_leak_2v avg i(vm_drv) from=15u to=15.9u
meas tran i_leak_vr1 avg i(vm_drv) from=17u to=17.9u
let x_leak_cal_low_0v2_na = i_leak_0v2*1e9
let x_leak_cal_low_2v_na = i_leak_2v*1e9
let x_leak_cal_low_vr1_na = i_leak_vr1*1e9
print x_leak_cal_low_0v2_na x_leak_cal_low_2v_na x_leak_cal_low_vr1_na
.endc
.include $ROOT/build/blocks/comparator_clamp_tb.probes.spice
.end
