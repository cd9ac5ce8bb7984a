* Sink trim change during calibration
.include $ROOT/spice/bias.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/hv_cascode_n.spice
.include $ROOT/spice/pmirror.spice
.include $ROOT/spice/hv_cascode_p.spice
.include $ROOT/spice/sink_mirror.spice

* Supplies and rails from one source
vsupply vsrc 0 {vdd}
rvh vsrc vh 1
cvh vh 0 100n
esrc_r2 vsrc_r2 0 vsrc 0 0.6666667
rvr2 vsrc_r2 vr2 10
cvr2 vr2 0 100n
esrc_r1 vsrc_r1 0 vsrc 0 0.3333333
rvr1 vsrc_r1 vr1 10
cvr1 vr1 0 100n
vlog vlsrc 0 {vlogic}
rvdd vlsrc vdd 1
vgnd vss 0 0

* Reference current
iiref 0 iref 4u
riref iref 0 100meg
ciref iref 0 5p

* Enable pair at vr1 level
een en_s 0 vr1 0 1
eenb enb_s 0 vr1 0 0
ren en_s en 1k
renb enb_s enb 1k

* Code 31
bd0 d0s 0 v={vlogic}
bd1 d1s 0 v={vlogic}
bd2 d2s 0 v={vlogic}
bd3 d3s 0 v={vlogic}
bd4 d4s 0 v={vlogic}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k

* Trim 32 to 16 at 10 us and back at 20 us, as one SAR decision would move it
vtr5 tr5 0 pwl(0 1 10u 1 10.005u 0 20u 0 20.005u 1)
vtr4 tr4 0 pwl(0 0 10u 0 10.005u 1 20u 1 20.005u 0)
vtr3 tr3 0 0
vtr2 tr2 0 0
vtr1 tr1 0 0
vtr0 tr0 0 0
vhalf trh 0 0
bt5 t5s 0 v=v(vr1)*v(tr5)
bt5b t5bs 0 v=v(vr1)*(1-v(tr5))
bt4 t4s 0 v=v(vr1)*v(tr4)
bt4b t4bs 0 v=v(vr1)*(1-v(tr4))
bt3 t3s 0 v=v(vr1)*v(tr3)
bt3b t3bs 0 v=v(vr1)*(1-v(tr3))
bt2 t2s 0 v=v(vr1)*v(tr2)
bt2b t2bs 0 v=v(vr1)*(1-v(tr2))
bt1 t1s 0 v=v(vr1)*v(tr1)
bt1b t1bs 0 v=v(vr1)*(1-v(tr1))
bt0 t0s 0 v=v(vr1)*v(tr0)
bt0b t0bs 0 v=v(vr1)*(1-v(tr0))
bth ths 0 v=v(vr1)*v(trh)
bthb thbs 0 v=v(vr1)*(1-v(trh))
rt5 t5s t5 1k
rt5b t5bs t5b 1k
rt4 t4s t4 1k
rt4b t4bs t4b 1k
rt3 t3s t3 1k
rt3b t3bs t3b 1k
rt2 t2s t2 1k
rt2b t2bs t2b 1k
rt1 t1s t1 1k
rt1b t1bs t1b 1k
rt0 t0s t0 1k
rt0b t0bs t0b 1k
rth ths th 1k
rthb thbs thb 1k

* Outputs held by bench sources
vpsrc psrc 0 {vdd-2.3}
vx x 0 2.0
vibcmp ibcmp 0 1.5

* Current path
xbias iref en enb vbn vbc ibcg ibcmp vr1 vdd vss vbcn bias
xdac sum d0 d1 d2 d3 d4 vbn vbc vdd vss dac_array
xup sum pm ibcg vr1 vr2 vdd vss hv_cascode_n
xpmirror pm psrc pcopy vh vr2 vss pmirror
xdown pcopy nm vr1 vr2 vss hv_cascode_p
xsink nm x t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b th thb vbcn vr1 vss enb sink_mirror

.control
set num_threads=1
save i(vx) v(vbcn)
echo "sink_mirror_trimstep_tb: t5 off and t4 on at 10 us, back at 20 us"
tran 5n 30u 0 5n
let ix = -i(vx)
meas tran i32 find ix at=9.9u
meas tran i16 find ix at=19.9u
meas tran i32b find ix at=29.9u
let e1 = abs(ix - i16)/i32
meas tran t1 when e1=0.0005 fall=last from=10u to=19.9u
let e2 = abs(ix - i32b)/i32
meas tran t2 when e2=0.0005 fall=last from=20u to=29.9u
meas tran vbcn0 find v(vbcn) at=9.9u
meas tran vbcnmin1 min v(vbcn) from=10u to=12u
meas tran vbcnmin2 min v(vbcn) from=20u to=22u
let x_code32_ua = i32*1e6
let x_code16_ua = i16*1e6
let step_down_settle_us = (t1 - 10u)*1e6
let step_up_settle_us = (t2 - 20u)*1e6
let vbcn_dip_down_v = vbcn0 - vbcnmin1
let vbcn_dip_up_v = vbcn0 - vbcnmin2
echo "x_code32_ua = $&x_code32_ua"
echo "x_code16_ua = $&x_code16_ua"
echo "step_down_settle_us = $&step_down_settle_us"
echo "step_up_settle_us = $&step_up_settle_us"
echo "vbcn_dip_down_v = $&vbcn_dip_down_v"
echo "vbcn_dip_up_v = $&vbcn_dip_up_v"
.endc
.end
