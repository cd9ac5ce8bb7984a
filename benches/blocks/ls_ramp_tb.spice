* Level shifter power ramp testbench
.include $ROOT/spice/ls_low.spice
.include $ROOT/spice/ls_mid.spice
.include $ROOT/spice/ls_top.spice

* supplies: vdd first, vh up and down, then vh up with vdd still off
vsup sup 0 pwl(0 0 20u 0 120u {vdd} 170u {vdd} 270u 0 290u 0 390u {vdd} 430u {vdd} 530u 0)
rvh sup vhf 1
cvh vhf 0 100n
vm_vh vhf vh 0
evr2 vr2s 0 sup 0 {2/3}
rvr2 vr2s vr2f 10
cvr2 vr2f 0 100n
vm_vr2 vr2f vr2 0
evr1 vr1s 0 sup 0 {1/3}
rvr1 vr1s vr1f 10
cvr1 vr1f 0 100n
vm_vr1 vr1f vr1 0
vlog lgs 0 pwl(0 0 10u {vlogic} 275u {vlogic} 285u 0 400u 0 410u {vlogic})
rvdd lgs vddf 1
vm_vdd vddf vdd 0

* input high from 140 us to 272 us, low at both power-ups
vin ins 0 pwl(0 0 140u 0 140.005u {vlogic} 272u {vlogic} 272.005u 0)
rin ins in 1k

* the three shifters and their gate loads
xlow in outl outlb vr1 vdd 0 ls_low
xmid in outm outmb vr2 vr1 vdd 0 ls_mid
xtop in outt outtb vh vr2 vr1 vdd 0 ls_top
cl_outl outl 0 5p
cl_outlb outlb 0 5p
cl_outm outm vr1 3p
cl_outmb outmb vr1 3p
cl_outt outt vr2 5p
cl_outtb outtb vr2 5p

.save v(outl) v(outlb) v(outm) v(outmb) v(outt) v(outtb) v(vh) v(vr2) v(vr1) i(vm_vh) i(vm_vr2) i(vm_vr1) i(vm_vdd)
* trapezoidal rings on the sharp edges
.option method=gear
.tran 10n 530u 0 20n

.control
set num_threads=1
echo "ls_ramp_tb: vdd up, vh ramps up and down over 100 us, then again with vdd late"
run

* output state as a fraction of the tier span (0 low, 1 high)
let st_low = (v(outl)-0)/v(vr1)
let st_lowb = (v(outlb)-0)/v(vr1)
let st_mid = (v(outm)-v(vr1))/(v(vr2)-v(vr1))
let st_midb = (v(outmb)-v(vr1))/(v(vr2)-v(vr1))
let st_top = (v(outt)-v(vr2))/(v(vh)-v(vr2))
let st_topb = (v(outtb)-v(vr2))/(v(vh)-v(vr2))
foreach check 70u 130u 160u 220u 420u
  echo "state at $check"
  meas tran low_out find st_low at=$check
  meas tran low_outb find st_lowb at=$check
  meas tran mid_out find st_mid at=$check
  meas tran mid_outb find st_midb at=$check
  meas tran top_out find st_top at=$check
  meas tran top_outb find st_topb at=$check
end

* supply charge of each ramp
meas tran q_vh_ramp_up integ i(vm_vh) from=20u to=130u
meas tran q_vr2_ramp_up integ i(vm_vr2) from=20u to=130u
meas tran q_vr1_ramp_up integ i(vm_vr1) from=20u to=130u
let charge_vh_ramp_up_pc = q_vh_ramp_up*1e12
let charge_vr2_ramp_up_pc = q_vr2_ramp_up*1e12
let charge_vr1_ramp_up_pc = q_vr1_ramp_up*1e12
print charge_vh_ramp_up_pc charge_vr2_ramp_up_pc charge_vr1_ramp_up_pc
.endc
.include $ROOT/build/blocks/ls_ramp_tb.probes.spice
.end
