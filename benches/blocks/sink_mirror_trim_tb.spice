* Sink trim steps at code 31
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

* Trim code decoded from one swept source, half step from its own source
vtrim trim 0 32
vhalf trh 0 1
btr0 tr0 0 v=floor(v(trim)+0.5) - 2*floor((v(trim)+0.5)/2)
btr1 tr1 0 v=floor((v(trim)+0.5)/2) - 2*floor((v(trim)+0.5)/4)
btr2 tr2 0 v=floor((v(trim)+0.5)/4) - 2*floor((v(trim)+0.5)/8)
btr3 tr3 0 v=floor((v(trim)+0.5)/8) - 2*floor((v(trim)+0.5)/16)
btr4 tr4 0 v=floor((v(trim)+0.5)/16) - 2*floor((v(trim)+0.5)/32)
btr5 tr5 0 v=floor((v(trim)+0.5)/32)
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
save all @m.xsink.xbase0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xsink.xbase0.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xsink.xbase0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xsink.xbasecasc0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let ihalfoff = vector(1)
echo "sink_mirror_trim_tb: half step off at mid-code"
alter vhalf dc = 0
op
let ihalfoff[0] = -i(vx)
echo "sink_mirror_trim_tb: operating point of a base unit and its cascode at mid-code"
alter vhalf dc = 1
op
let unit_ua = 1e6*@m.xsink.xbase0.msky130_fd_pr__nfet_g5v0d10v5[id]
let unit_gm_id = @m.xsink.xbase0.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xsink.xbase0.msky130_fd_pr__nfet_g5v0d10v5[id]
let tail_v = v(xsink.tailb)
let unit_margin_v = tail_v - @m.xsink.xbase0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let cascode_margin_v = v(x) - tail_v - @m.xsink.xbasecasc0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo "unit_ua = $&unit_ua"
echo "unit_gm_id = $&unit_gm_id"
echo "tail_v = $&tail_v"
echo "unit_margin_v = $&unit_margin_v"
echo "cascode_margin_v = $&cascode_margin_v"
echo "sink_mirror_trim_tb: DC sweep of the trim code 0 to 63 with the half step on"
dc vtrim 0 63 1
let isink = -i(vx)
let isrc = i(vpsrc)
let imid = isink[32]
let ratio = isink/isrc
let lsb = (isink[63] - isink[0])/63
let dnl = vector(63)
let j = 0
while j < 63
  let dnl[j] = (isink[j+1] - isink[j])/lsb - 1
  let j = j + 1
end
let trim_dnl_lsb = maximum(abs(dnl))
let gain_mid = ratio[32]*4
let gain_min = ratio[0]*4
let gain_max = ratio[63]*4
let step_t0_pct = 100*(isink[1] - isink[0])/imid
let step_t1_pct = 100*(isink[2] - isink[0])/imid
let step_t2_pct = 100*(isink[4] - isink[0])/imid
let step_t3_pct = 100*(isink[8] - isink[0])/imid
let step_t4_pct = 100*(isink[16] - isink[0])/imid
let step_t5_pct = 100*(isink[32] - isink[0])/imid
let range_low_pct = 100*(isink[0]/imid - 1)
let range_high_pct = 100*(isink[63]/imid - 1)
let err_t0_pct = step_t0_pct - 0.25
let err_t1_pct = step_t1_pct - 0.5
let err_t2_pct = step_t2_pct - 1
let err_t3_pct = step_t3_pct - 2
let err_t4_pct = step_t4_pct - 4
let err_t5_pct = step_t5_pct - 8
let x_mid_ua = imid*1e6
let psrc_ua = isrc[32]*1e6
let mismatch_mid_pct = 100*(ratio[32] - 1)
let step_th_pct = 100*(imid - ihalfoff)/imid
let err_th_pct = step_th_pct - 0.125
echo "x_mid_ua = $&x_mid_ua"
echo "psrc_ua = $&psrc_ua"
echo "mismatch_mid_pct = $&mismatch_mid_pct"
echo "gain_mid = $&gain_mid"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
echo "step_th_pct = $&step_th_pct"
echo "step_t0_pct = $&step_t0_pct"
echo "step_t1_pct = $&step_t1_pct"
echo "step_t2_pct = $&step_t2_pct"
echo "step_t3_pct = $&step_t3_pct"
echo "step_t4_pct = $&step_t4_pct"
echo "step_t5_pct = $&step_t5_pct"
echo "err_th_pct = $&err_th_pct"
echo "err_t0_pct = $&err_t0_pct"
echo "err_t1_pct = $&err_t1_pct"
echo "err_t2_pct = $&err_t2_pct"
echo "err_t3_pct = $&err_t3_pct"
echo "err_t4_pct = $&err_t4_pct"
echo "err_t5_pct = $&err_t5_pct"
echo "trim_dnl_lsb = $&trim_dnl_lsb"
.endc
.end
