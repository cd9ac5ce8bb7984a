* Sink mirror gain and trim steps

* Supply and the vr1 rail
vsupply supply 0 {vdd}
er1 r1_source 0 supply 0 {1/3}
rr1 r1_source vr1 10
cr1 vr1 0 100n
vlogic logic 0 {vlogic}
vgnd vss 0 0

* Full-scale input, as the down path delivers it into nm
iin 0 nm 124u

* Cascode bias, as the bias block makes it
ibias 0 vbcn 3u
xvbcn vbcn vbcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=13 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Output held at the top of the calibration clamp
vx x 0 2.0

* Trim bits at logic level, shifted to vr1 as ls_low does, through 1 kOhm
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vbh bh 0 0
bt5 t5_drive 0 v=v(vr1)*v(b5)/v(logic)
bt5b t5b_drive 0 v=v(vr1)*(1 - v(b5)/v(logic))
bt4 t4_drive 0 v=v(vr1)*v(b4)/v(logic)
bt4b t4b_drive 0 v=v(vr1)*(1 - v(b4)/v(logic))
bt3 t3_drive 0 v=v(vr1)*v(b3)/v(logic)
bt3b t3b_drive 0 v=v(vr1)*(1 - v(b3)/v(logic))
bt2 t2_drive 0 v=v(vr1)*v(b2)/v(logic)
bt2b t2b_drive 0 v=v(vr1)*(1 - v(b2)/v(logic))
bt1 t1_drive 0 v=v(vr1)*v(b1)/v(logic)
bt1b t1b_drive 0 v=v(vr1)*(1 - v(b1)/v(logic))
bt0 t0_drive 0 v=v(vr1)*v(b0)/v(logic)
bt0b t0b_drive 0 v=v(vr1)*(1 - v(b0)/v(logic))
bth th_drive 0 v=v(vr1)*v(bh)/v(logic)
bthb thb_drive 0 v=v(vr1)*(1 - v(bh)/v(logic))
rt5 t5_drive t5 1k
rt5b t5b_drive t5b 1k
rt4 t4_drive t4 1k
rt4b t4b_drive t4b 1k
rt3 t3_drive t3 1k
rt3b t3b_drive t3b 1k
rt2 t2_drive t2 1k
rt2b t2b_drive t2b 1k
rt1 t1_drive t1 1k
rt1b t1b_drive t1b 1k
rt0 t0_drive t0 1k
rt0b t0b_drive t0b 1k
rth th_drive th 1k
rthb thb_drive thb 1k
venb enb 0 0

xsink nm x t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b th thb vbcn vr1 vss enb sink_mirror

.control
set num_threads=1

* Sink current at each setting: trim code, then half step on or off
compose codes values 0 32 32 1 2 4 8 16
compose halves values 1 1 0 1 1 1 1 1
let currents = vector(8)
let setting = 0
op
while setting < 8
  let bits = codes[setting]
  let high = v(logic)
  foreach bit 0 1 2 3 4 5
    if bits % 2 > 0.5
      alter @vb$bit[dc] = high
    else
      alter @vb$bit[dc] = 0
    end
    let bits = floor(bits / 2)
  end
  if halves[setting] > 0.5
    alter @vbh[dc] = high
  else
    alter @vbh[dc] = 0
  end
  op
  let currents[setting] = -i(vx)
  let code = codes[setting]
  let half = halves[setting]
  let sink_ua = 1e6 * currents[setting]
  echo "sink_mirror trim: code $&code, half step $&half, sink $&sink_ua uA"
  let setting = setting + 1
end

* Gain at mid-code with the half step on, and each step against its weight
let mid = currents[1]
let gain_mid = mid / 124e-6
let step_th_pct = 100 * (mid - currents[2]) / mid
let step_t0_pct = 100 * (currents[3] - currents[0]) / mid
let step_t1_pct = 100 * (currents[4] - currents[0]) / mid
let step_t2_pct = 100 * (currents[5] - currents[0]) / mid
let step_t3_pct = 100 * (currents[6] - currents[0]) / mid
let step_t4_pct = 100 * (currents[7] - currents[0]) / mid
let step_t5_pct = 100 * (mid - currents[0]) / mid
let errors = vector(7)
let errors[0] = abs(step_th_pct - 0.125)
let errors[1] = abs(step_t0_pct - 0.25)
let errors[2] = abs(step_t1_pct - 0.5)
let errors[3] = abs(step_t2_pct - 1)
let errors[4] = abs(step_t3_pct - 2)
let errors[5] = abs(step_t4_pct - 4)
let errors[6] = abs(step_t5_pct - 8)
let trim_error_pct = maximum(errors)
echo "gain_mid = $&gain_mid"
echo "step_th_pct = $&step_th_pct"
echo "step_t0_pct = $&step_t0_pct"
echo "step_t1_pct = $&step_t1_pct"
echo "step_t2_pct = $&step_t2_pct"
echo "step_t3_pct = $&step_t3_pct"
echo "step_t4_pct = $&step_t4_pct"
echo "step_t5_pct = $&step_t5_pct"
echo "trim_error_pct = $&trim_error_pct"
.endc
.end
