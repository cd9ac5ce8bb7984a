* Comparator preset testbench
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

* cal from 1.8 V logic through ls_low; preset 2-3 us and 6-7 us
vcal calsrc 0 pwl(0 0 0.5u 0 0.505u {vlogic})
rcal calsrc calin 1k
vpre presrc 0 pulse(0 {vlogic} 2u 5n 5n 0.995u 4u)
rpre presrc prein 1k
xlscal calin cal calb vr1 vdd 0 ls_low
xlspre prein pre preb vr1 vdd 0 ls_low
vstb stb 0 0

* x node: 3 pF, net calibration current of +50 uA, then -50 uA
cx x 0 3p
ix 0 x pwl(0 0 1.9u 0 1.91u 50u 4.5u 50u 4.51u 0 5.9u 0 5.91u -50u 8.5u -50u 8.51u 0)

* block and the logic gate it drives
x1 x cal calb pre preb stb out ib vr1 vdd 0 comparator
cl_out out 0 5f

.save v(x) v(x1.vcm) v(pre)
.option method=gear
.tran 1n 9u

.control
set num_threads=1
echo "comparator_preset_tb: preset with +50 uA and -50 uA into x"
run
let vcm = v(x1.vcm)
meas tran vcm_idle find vcm at=1.85u
meas tran t_rel_p when v(pre)=1 fall=1
meas tran t_rel_m when v(pre)=1 fall=2
meas tran vcm_pre_p find vcm at=2.95u
meas tran x_pre_p find v(x) at=2.95u
meas tran vcm_pre_m find vcm at=6.95u
meas tran x_pre_m find v(x) at=6.95u
let tp1 = t_rel_p + 0.1u
let tp3 = t_rel_p + 0.3u
let tm1 = t_rel_m + 0.1u
let tm3 = t_rel_m + 0.3u
meas tran vcm_p_100 find vcm at=$&tp1
meas tran vcm_p_300 find vcm at=$&tp3
meas tran vcm_p_end find vcm at=4.4u
meas tran vcm_m_100 find vcm at=$&tm1
meas tran vcm_m_300 find vcm at=$&tm3
meas tran vcm_m_end find vcm at=8.4u
let vcm_idle_v = vcm_idle
let vcm_shift_p50_mv = (vcm_pre_p-vcm_idle)*1e3
let vcm_shift_m50_mv = (vcm_pre_m-vcm_idle)*1e3
let x_minus_vcm_p50_mv = (x_pre_p-vcm_pre_p)*1e3
let x_minus_vcm_m50_mv = (x_pre_m-vcm_pre_m)*1e3
let vcm_error_100ns_p50_mv = (vcm_p_100-vcm_p_end)*1e3
let vcm_error_300ns_p50_mv = (vcm_p_300-vcm_p_end)*1e3
let vcm_error_100ns_m50_mv = (vcm_m_100-vcm_m_end)*1e3
let vcm_error_300ns_m50_mv = (vcm_m_300-vcm_m_end)*1e3
print vcm_idle_v vcm_shift_p50_mv vcm_shift_m50_mv x_minus_vcm_p50_mv x_minus_vcm_m50_mv
print vcm_error_100ns_p50_mv vcm_error_300ns_p50_mv vcm_error_100ns_m50_mv vcm_error_300ns_m50_mv
.endc
.include $ROOT/build/blocks/comparator_preset_tb.probes.spice
.end
