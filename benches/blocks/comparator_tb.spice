* Comparator decision testbench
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

* control from 1.8 V logic through ls_low, strobe through 1 kOhm
* Each 4 us slot: preset for 1 us, integrate for 2 us, strobe for 0.5 us.
vcal calsrc 0 pwl(0 0 0.5u 0 0.505u {vlogic})
rcal calsrc calin 1k
vpre presrc 0 pulse(0 {vlogic} 2u 5n 5n 0.995u 4u)
rpre presrc prein 1k
vstb stbsrc 0 pulse(0 {vlogic} 5u 5n 5n 0.495u 4u)
rstb stbsrc stb 1k
xlscal calin cal calb vr1 vdd 0 ls_low
xlspre prein pre preb vr1 vdd 0 ls_low

* x node: 3 pF fed by a bench current that sets x - vcm at the strobe
* Slots: 0, +5, -5, +20, -20, +200, -200 mV over 3.15 pF and 2 us.
cx x 0 3p
ix 0 x pwl(0 0 6u 0 6.001u 7.875n 10u 7.875n 10.001u -7.875n 14u -7.875n 14.001u 31.5n
+ 18u 31.5n 18.001u -31.5n 22u -31.5n 22.001u 315n 26u 315n 26.001u -315n 30u -315n 30.001u 0)

* block and the logic gate it drives
x1 x cal calb pre preb stb out ib vr1 vdd 0 comparator
cl_out out 0 5f

.save v(x) v(x1.vcm) v(out) v(stb) v(pre) v(cal) i(vm_vr1) i(vm_vdd) i(vm_ib) v(ib)
* trapezoidal rings on the sharp 1.8 V edges
.option method=gear
.tran 1n 30.5u

.control
set num_threads=1
echo "comparator_tb: cal rises at 0.5 us, then seven preset, integrate and strobe slots"
run
let dx = v(x)-v(x1.vcm)
let l50 = vlg/2
let l10 = vlg/10

* preset step and drift with no input (slot 0)
meas tran dx_pre_end find dx at=2.99u
meas tran dx_after_pre find dx at=3.1u
meas tran dx_zero find dx at=5u
let preset_step_mv = (dx_after_pre-dx_pre_end)*1e3
let zero_input_drift_mv = (dx_zero-dx_after_pre)*1e3
print preset_step_mv zero_input_drift_mv

* input and decision of each slot, read 200 ns and 490 ns after the strobe
let slots = 0
foreach k p5 m5 p20 m20 p200 m200
  let t = 5u + 4u*(slots+1)
  meas tran dx_$k find dx at=$&t
  let tv = t + 0.2u
  let th = t + 0.49u
  meas tran out_$k find v(out) at=$&tv
  meas tran held_$k find v(out) at=$&th
  let slots = slots + 1
end
let input_p5_mv = dx_p5*1e3
let input_m5_mv = dx_m5*1e3
let input_p20_mv = dx_p20*1e3
let input_m20_mv = dx_m20*1e3
let input_p200_mv = dx_p200*1e3
let input_m200_mv = dx_m200*1e3
print input_p5_mv input_m5_mv input_p20_mv input_m20_mv input_p200_mv input_m200_mv
print out_p5 out_m5 out_p20 out_m20 out_p200 out_m200
print held_p5 held_m5 held_p20 held_m20 held_p200 held_m200
let decisions_match_input = ((out_p5 gt l50) eq (dx_p5 gt 0)) + ((out_m5 gt l50) eq (dx_m5 gt 0)) + ((out_p20 gt l50) eq (dx_p20 gt 0)) + ((out_m20 gt l50) eq (dx_m20 gt 0)) + ((out_p200 gt l50) eq (dx_p200 gt 0)) + ((out_m200 gt l50) eq (dx_m200 gt 0))
let decisions_match_target = (out_p5 gt l50) + (out_m5 lt l50) + (out_p20 gt l50) + (out_m20 lt l50) + (out_p200 gt l50) + (out_m200 lt l50)
let decisions_held = (abs(out_p5-held_p5) lt 0.1) + (abs(out_m5-held_m5) lt 0.1) + (abs(out_p20-held_p20) lt 0.1) + (abs(out_m20-held_m20) lt 0.1) + (abs(out_p200-held_p200) lt 0.1) + (abs(out_m200-held_m200) lt 0.1)
print decisions_match_input decisions_match_target decisions_held

* delay from the strobe to a rising out (p5, p20 and p200 slots)
meas tran t_stb_p5 when v(stb)=$&l10 rise=1 td=9u
meas tran t_out_p5 when v(out)=$&l50 rise=1 td=9u
meas tran t_stb_p20 when v(stb)=$&l10 rise=1 td=17u
meas tran t_out_p20 when v(out)=$&l50 rise=1 td=17u
meas tran t_stb_p200 when v(stb)=$&l10 rise=1 td=25u
meas tran t_out_p200 when v(out)=$&l50 rise=1 td=25u
let delay_p5_ns = (t_out_p5-t_stb_p5)*1e9
let delay_p20_ns = (t_out_p20-t_stb_p20)*1e9
let delay_p200_ns = (t_out_p200-t_stb_p200)*1e9
print delay_p5_ns delay_p20_ns delay_p200_ns

* supply currents with cal low and with cal high between strobes
meas tran i_vr1_off avg i(vm_vr1) from=0.2u to=0.45u
meas tran i_vdd_off avg i(vm_vdd) from=0.2u to=0.45u
meas tran i_ib_off avg i(vm_ib) from=0.2u to=0.45u
meas tran i_vr1_on avg i(vm_vr1) from=4u to=4.9u
meas tran i_vdd_on avg i(vm_vdd) from=4u to=4.9u
meas tran i_ib_on avg i(vm_ib) from=4u to=4.9u
meas tran v_ib_on find v(ib) at=4.9u
meas tran v_vcm_on find v(x1.vcm) at=4.9u
let supply_vr1_cal_low_na = i_vr1_off*1e9
let supply_vdd_cal_low_na = i_vdd_off*1e9
let ib_cal_low_na = i_ib_off*1e9
let supply_vr1_cal_high_ua = i_vr1_on*1e6
let supply_vdd_cal_high_ua = i_vdd_on*1e6
let ib_cal_high_ua = i_ib_on*1e6
print supply_vr1_cal_low_na supply_vdd_cal_low_na ib_cal_low_na
print supply_vr1_cal_high_ua supply_vdd_cal_high_ua ib_cal_high_ua v_ib_on v_vcm_on
.endc
.include $ROOT/build/blocks/comparator_tb.probes.spice
.end
