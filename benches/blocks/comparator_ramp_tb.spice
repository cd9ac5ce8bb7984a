* Comparator through a power ramp with cal low
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/ls_low.spice

* supply up over 100 us, held, and down over 100 us, rails derived from it
vsup sup 0 pwl(0 0 100u {vdd} 150u {vdd} 250u 0)
evr1 vr1s 0 sup 0 {1/3}
rvr1 vr1s vr1f 10
cvr1 vr1f 0 100n
vm_vr1 vr1f vr1 0
elog lgs 0 sup 0 {vlogic/vdd}
rvdd lgs vdd 1

* bias sink of 5 uA, as the bias block draws it from ib
vbias bsup 0 {vlogic}
iref bsup nbias 5u
xbref nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbsnk ib nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls held low through 1 kOhm, x on 3 pF and 1 MOhm
rcal calin 0 1k
rpre prein 0 1k
rstb stb 0 1k
xlscal calin cal calb vr1 vdd 0 ls_low
xlspre prein pre preb vr1 vdd 0 ls_low
cx x 0 3p
rx x 0 1meg

x1 x cal calb pre preb stb out ib vr1 vdd 0 comparator

.save v(x1.tail) v(x1.vm) v(x1.vcm)
.tran 0.1u 260u 0 0.1u

.control
set num_threads=1
echo "comparator_ramp_tb: supply up to vdd over 100 us and down over 100 us, cal low"
run
meas tran tail_min_v min v(x1.tail)
meas tran vm_min_v min v(x1.vm)
meas tran vcm_min_v min v(x1.vcm)
meas tran tail_held_v find v(x1.tail) at=140u
.endc
.end
