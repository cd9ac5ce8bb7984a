* Output compliance and resistance at code 31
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

* Trim at mid-code 32 with the half step on
vtr5 tr5 0 1
vtr4 tr4 0 0
vtr3 tr3 0 0
vtr2 tr2 0 0
vtr1 tr1 0 0
vtr0 tr0 0 0
vhalf trh 0 1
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
* The source output is held at a drop below the supply source
vpsrc vsrc psrc 2.3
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
echo "pmirror_compliance_tb: source output swept from 0.5 V to 5.5 V below the supply"
dc vpsrc 0.5 5.5 0.01
let drop = v(vsrc) - v(psrc)
let isrc = -i(vpsrc)
meas dc src_20 find isrc when drop=2.0
meas dc src_23 find isrc when drop=2.3
meas dc src_40 find isrc when drop=4.0
meas dc src_10 find isrc when drop=1.0
let gsrc = deriv(isrc)/deriv(drop)
meas dc gsrc_23 find gsrc when drop=2.3
meas dc gsrc_40 find gsrc when drop=4.0
let srcnorm = isrc/src_40
meas dc src_edge999 find drop when srcnorm=0.999 cross=last
meas dc src_edge99 find drop when srcnorm=0.99 cross=last
let psrc_vh2p0_ua = src_20*1e6
let psrc_vh2p3_ua = src_23*1e6
let psrc_vh4p0_ua = src_40*1e6
let psrc_vh1p0_ua = src_10*1e6
let psrc_rout_vh2p3_mohm = 1e-6/abs(gsrc_23)
let psrc_rout_vh4p0_mohm = 1e-6/abs(gsrc_40)
let psrc_headroom_999_v = src_edge999
let psrc_headroom_99_v = src_edge99
let psrc_change_2p3_to_4p0_pct = 100*(src_40/src_23 - 1)
echo "psrc_vh1p0_ua = $&psrc_vh1p0_ua"
echo "psrc_vh2p0_ua = $&psrc_vh2p0_ua"
echo "psrc_vh2p3_ua = $&psrc_vh2p3_ua"
echo "psrc_vh4p0_ua = $&psrc_vh4p0_ua"
echo "psrc_rout_vh2p3_mohm = $&psrc_rout_vh2p3_mohm"
echo "psrc_rout_vh4p0_mohm = $&psrc_rout_vh4p0_mohm"
echo "psrc_headroom_999_v = $&psrc_headroom_999_v"
echo "psrc_headroom_99_v = $&psrc_headroom_99_v"
echo "psrc_change_2p3_to_4p0_pct = $&psrc_change_2p3_to_4p0_pct"
echo "pmirror_compliance_tb: sink output swept from 0 V to vr1"
dc vx 0 4.5 0.01
let isink = -i(vx)
let vxs = v(x)
let vr1top = v(vr1)[0] - 0.6
meas dc x_10 find isink at=1.0
meas dc x_20 find isink at=2.0
meas dc x_30 find isink at=3.0
meas dc x_top find isink at=$&vr1top
let gx = deriv(isink)
meas dc gx_20 find gx at=2.0
meas dc gx_10 find gx at=1.0
let xnorm = isink/x_20
meas dc x_edge999 when xnorm=0.999 cross=1
meas dc x_edge99 when xnorm=0.99 cross=1
let x_1p0_ua = x_10*1e6
let x_2p0_ua = x_20*1e6
let x_3p0_ua = x_30*1e6
let x_vr1m0p6_ua = x_top*1e6
let x_rout_2p0_mohm = 1e-6/abs(gx_20)
let x_rout_1p0_mohm = 1e-6/abs(gx_10)
let x_floor_999_v = x_edge999
let x_floor_99_v = x_edge99
let x_change_1p0_to_3p0_pct = 100*(x_30/x_10 - 1)
echo "x_1p0_ua = $&x_1p0_ua"
echo "x_2p0_ua = $&x_2p0_ua"
echo "x_3p0_ua = $&x_3p0_ua"
echo "x_vr1m0p6_ua = $&x_vr1m0p6_ua"
echo "x_rout_1p0_mohm = $&x_rout_1p0_mohm"
echo "x_rout_2p0_mohm = $&x_rout_2p0_mohm"
echo "x_floor_999_v = $&x_floor_999_v"
echo "x_floor_99_v = $&x_floor_99_v"
echo "x_change_1p0_to_3p0_pct = $&x_change_1p0_to_3p0_pct"
.endc
.end
