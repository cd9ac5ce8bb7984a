* Stim bench: calibration, a full-scale cycle and a code-4 cycle

.include $ROOT/spice/logic.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

xsupply vh vr2 vr1 vret vdd iref 0 bench_supply t_up=5u
xchannel vh vr2 vr1 vret vdd 0 iref clk enable cal_rst_n cathodic anodic
+ code4 code3 code2 code1 code0 we cal_done channel
xelectrode we vret electrode_on 0 bench_electrode
ccal_done cal_done 0 1p

* The clock is digital, rising at 0.5 us and every microsecond after. It feeds
* only the co-simulated registers, and an analog pulse there tripled the run time.
aclock 0 clk bench_clock

* Other pins through 1 kOhm with 5 ns edges, changing on falling clock edges
venable enable_s 0 pwl(0 0 8u 0 8.005u {vlogic})
vreset reset_s 0 pwl(0 0 9u 0 9.005u {vlogic})
vcathodic cathodic_s 0 pwl(0 0 50u 0 50.005u {vlogic} 150u {vlogic} 150.005u 0
+ 450u 0 450.005u {vlogic} 550u {vlogic} 550.005u 0)
vanodic anodic_s 0 pwl(0 0 170u 0 170.005u {vlogic} 270u {vlogic} 270.005u 0
+ 570u 0 570.005u {vlogic} 670u {vlogic} 670.005u 0)
vcode_high code_high_s 0 pwl(0 0 4u 0 4.005u {vlogic} 440u {vlogic} 440.005u 0)
vcode_two code_two_s 0 pwl(0 0 4u 0 4.005u {vlogic})
renable enable_s enable 1k
rreset reset_s cal_rst_n 1k
rcathodic cathodic_s cathodic 1k
ranodic anodic_s anodic 1k
rcode4 code_high_s code4 1k
rcode3 code_high_s code3 1k
rcode2 code_two_s code2 1k
rcode1 code_high_s code1 1k
rcode0 code_high_s code0 1k

* Electrode connected once calibration is over
velectrode electrode_on 0 pwl(0 0 44u 0 44.1u 1)

* Converge branch currents to 10 pA: the default of 1 pA made calibration take
* four times the Newton iterations
.option abstol=1e-11

* Operating point from gmin stepping: from all-zero supplies a plain Newton
* start put 3.8e169 into the kit's res_xhigh_po voltage coefficient at ss, 0 C
.option noopiter

* A mismatch sample needs only calibration and the full-scale cycle
.csparam mismatch_sample={MC_MM_SWITCH}

.control
set num_threads=1
* XSPICE lowers trtol from 7 to 1 for the whole circuit when any A device is
* in it; restore the analog default (design notes, CI over 30 minutes with
* the stacks extracted)
set xtrtol=7
save v(we) v(vret) v(cathodic) v(anodic) v(cal_rst_n) v(cal_done) v(vr1)
+ v(xchannel.sink_on) v(xchannel.source_on) v(xchannel.xcore.gshort) v(xchannel.xcore.t5) v(xchannel.xcore.t4) v(xchannel.xcore.t3) v(xchannel.xcore.t2)
+ v(xchannel.xcore.t1) v(xchannel.xcore.t0)
+ v.xsupply.vs_vh#branch v.xsupply.vs_vdd#branch v.xsupply.vs_vr1#branch
+ v.xsupply.vs_vr2#branch v.xelectrode.vs_we#branch
if mismatch_sample > 0
  tran 0.4u 290u 0 0.4u
else
  tran 0.4u 700u 0 0.4u
end

* Trim code after calibration
let trim_code = 0
let bit_weight = 32
foreach bit t5 t4 t3 t2 t1 t0
  let level = v(xchannel.xcore.$bit)
  if level[length(level) - 1] > v(vr1)[length(level) - 1] / 2
    let trim_code = trim_code + bit_weight
  end
  let bit_weight = bit_weight / 2
end
echo "trim_code = $&trim_code"

* Waveforms for the measurement script
let i_we = v.xelectrode.vs_we#branch
let v_we = v(we)
let v_ret = v(vret)
let short_gate = v(xchannel.xcore.gshort) - v(vr1)
let i_vh = v.xsupply.vs_vh#branch
let i_vdd = v.xsupply.vs_vdd#branch
let i_vr1 = v.xsupply.vs_vr1#branch
let i_vr2 = v.xsupply.vs_vr2#branch
let cathodic = v(cathodic)
let anodic = v(anodic)
let sink_on = v(xchannel.sink_on)
let source_on = v(xchannel.source_on)
let cal_rst_n = v(cal_rst_n)
let cal_done = v(cal_done)
let sample_run = mismatch_sample + 0 * v(we)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata stim.dat i_we v_we v_ret cathodic anodic sink_on source_on cal_rst_n cal_done short_gate
+ i_vh i_vdd i_vr1 i_vr2 sample_run
.endc
.end
