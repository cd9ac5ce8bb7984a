* ls_low toggle testbench
.include $ROOT/spice/ls_low.spice
.csparam vlo={vdd*0}
.csparam vhi={vdd*1/3}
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

* input toggle through 1 kOhm with 5 ns edges
vin ins 0 pulse(0 {vlogic} 1u 5n 5n 2u 4u)
rin ins in 1k

* block and its gate loads
x1 in out outb vr1 vdd 0 ls_low
cl_out out 0 5p
cl_outb outb 0 5p

.save v(out) v(outb) i(vm_vr1) i(vm_vdd) v(in)
* trapezoidal rings on the sharp 1.8 V edges
.option method=gear
.tran 0.5n 5u

.control
set num_threads=1
echo "ls_low_tb: toggle run with 5p loads"
run
let v50 = (vlo+vhi)/2
let v10 = vlo+0.1*(vhi-vlo)
let v90 = vlo+0.9*(vhi-vlo)
let l50 = vlg/2
meas tran t_out_rise trig v(in) val=$&l50 rise=1 targ v(out) val=$&v50 rise=1
meas tran t_out_fall trig v(in) val=$&l50 fall=1 targ v(out) val=$&v50 fall=1
meas tran t_outb_fall trig v(in) val=$&l50 rise=1 targ v(outb) val=$&v50 fall=1
meas tran t_outb_rise trig v(in) val=$&l50 fall=1 targ v(outb) val=$&v50 rise=1
meas tran t_rise trig v(out) val=$&v10 rise=1 targ v(out) val=$&v90 rise=1
meas tran t_fall trig v(out) val=$&v90 fall=1 targ v(out) val=$&v10 fall=1
meas tran tb_rise trig v(outb) val=$&v10 rise=1 targ v(outb) val=$&v90 rise=1
meas tran tb_fall trig v(outb) val=$&v90 fall=1 targ v(outb) val=$&v10 fall=1
meas tran out_high find v(out) at=2.9u
meas tran outb_low find v(outb) at=2.9u
meas tran out_low find v(out) at=4.9u
meas tran outb_high find v(outb) at=4.9u
meas tran q_vr1_up integ i(vm_vr1) from=0.99u to=1.8u
meas tran q_vr1_dn integ i(vm_vr1) from=2.99u to=3.8u
meas tran i_vr1_high avg i(vm_vr1) from=2.2u to=2.9u
meas tran i_vr1_low avg i(vm_vr1) from=4.2u to=4.9u
meas tran q_vdd_up integ i(vm_vdd) from=0.99u to=1.8u
meas tran q_vdd_dn integ i(vm_vdd) from=2.99u to=3.8u
meas tran i_vdd_high avg i(vm_vdd) from=2.2u to=2.9u
meas tran i_vdd_low avg i(vm_vdd) from=4.2u to=4.9u
let delay_out_rise_ns = t_out_rise*1e9
let delay_out_fall_ns = t_out_fall*1e9
let delay_outb_rise_ns = t_outb_rise*1e9
let delay_outb_fall_ns = t_outb_fall*1e9
let edge_out_rise_ns = t_rise*1e9
let edge_out_fall_ns = t_fall*1e9
let edge_outb_rise_ns = tb_rise*1e9
let edge_outb_fall_ns = tb_fall*1e9
print delay_out_rise_ns delay_out_fall_ns delay_outb_rise_ns delay_outb_fall_ns
print edge_out_rise_ns edge_out_fall_ns edge_outb_rise_ns edge_outb_fall_ns
print out_high outb_low out_low outb_high
let charge_vr1_in_rise_pc = q_vr1_up*1e12
let charge_vr1_in_fall_pc = q_vr1_dn*1e12
let static_vr1_in_high_na = i_vr1_high*1e9
let static_vr1_in_low_na = i_vr1_low*1e9
print charge_vr1_in_rise_pc charge_vr1_in_fall_pc static_vr1_in_high_na static_vr1_in_low_na
let charge_vdd_in_rise_pc = q_vdd_up*1e12
let charge_vdd_in_fall_pc = q_vdd_dn*1e12
let static_vdd_in_high_na = i_vdd_high*1e9
let static_vdd_in_low_na = i_vdd_low*1e9
print charge_vdd_in_rise_pc charge_vdd_in_fall_pc static_vdd_in_high_na static_vdd_in_low_na
.endc
.include $ROOT/build/blocks/ls_low_tb.probes.spice
.end

