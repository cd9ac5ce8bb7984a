* Enable transient of the current path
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
venable enc 0 pwl(0 0 20u 0 20.005u 1)
ben en_s 0 v=v(vr1)*v(enc)
benb enb_s 0 v=v(vr1)*(1-v(enc))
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
vtrim5 tr5 0 1
vtrim4 tr4 0 0
vtrim3 tr3 0 0
vtrim2 tr2 0 0
vtrim1 tr1 0 0
vtrim0 tr0 0 0
vtrimh trh 0 1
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
save i(vpsrc) i(vx) i(vsupply) i(esrc_r1) i(esrc_r2) i(vlog) i(vibcmp) v(en) v(nm) v(vbcn) v(vbc) v(sum) v(pm) v(xup.gcg) v(vbn)
echo "bias_enable_tb: enable rises at 20 us, code 31, trim at mid-code"
* Gear integration, because trapezoidal rings step to step on the sink current
option method=gear
tran 5n 40u 0 5n
let isrc = i(vpsrc)
let isink = -i(vx)
meas tran src_final find isrc at=39.9u
meas tran sink_final find isink at=39.9u
let srcerr = abs(isrc/src_final - 1)
let sinkerr = abs(isink/sink_final - 1)
meas tran src_settle when srcerr=0.01 fall=last
meas tran sink_settle when sinkerr=0.01 fall=last
meas tran src_settle01 when srcerr=0.001 fall=last
meas tran sink_settle01 when sinkerr=0.001 fall=last
meas tran ivh_off avg i(vsupply) from=15u to=19.9u
meas tran ivr1_off avg i(esrc_r1) from=15u to=19.9u
meas tran ivr2_off avg i(esrc_r2) from=15u to=19.9u
meas tran ivdd_off avg i(vlog) from=15u to=19.9u
meas tran isrc_off avg isrc from=15u to=19.9u
meas tran isink_off avg isink from=15u to=19.9u
meas tran ibcmp_off avg i(vibcmp) from=15u to=19.9u
meas tran vnm_off find v(nm) at=19.9u
meas tran vsum_off find v(sum) at=19.9u
meas tran vbn_off find v(vbn) at=19.9u
meas tran vbc_fin find v(vbc) at=39.9u
let vbcerr = abs(v(vbc)/vbc_fin - 1)
meas tran vbc_settle when vbcerr=0.01 fall=last
meas tran vbcn_fin find v(vbcn) at=39.9u
let vbcnerr = abs(v(vbcn)/vbcn_fin - 1)
meas tran vbcn_settle when vbcnerr=0.01 fall=last
meas tran gcg_fin find v(xup.gcg) at=39.9u
let gcgerr = abs(v(xup.gcg)/gcg_fin - 1)
meas tran gcg_settle when gcgerr=0.01 fall=last
meas tran nm_fin find v(nm) at=39.9u
let nmerr = abs(v(nm)/nm_fin - 1)
meas tran nm_settle when nmerr=0.01 fall=last
meas tran pm_fin find v(pm) at=39.9u
let pmerr = abs(v(pm)/pm_fin - 1)
meas tran pm_settle when pmerr=0.001 fall=last
meas tran vbn_on find v(vbn) at=39.9u
meas tran vbn_min min v(vbn) from=20u to=39.9u
meas tran vbn_max max v(vbn) from=20u to=39.9u
let psrc_final_ua = src_final*1e6
let x_final_ua = sink_final*1e6
let psrc_settle_1pct_us = (src_settle - 20u)*1e6
let x_settle_1pct_us = (sink_settle - 20u)*1e6
let psrc_settle_01pct_us = (src_settle01 - 20u)*1e6
let x_settle_01pct_us = (sink_settle01 - 20u)*1e6
let vh_off_na = -ivh_off*1e9
let vr1_off_na = -ivr1_off*1e9
let vr2_off_na = -ivr2_off*1e9
let vdd_off_na = -ivdd_off*1e9
let psrc_off_na = isrc_off*1e9
let x_off_na = isink_off*1e9
let ibcmp_off_na = ibcmp_off*1e9
let nm_off_v = vnm_off
let sum_off_v = vsum_off
let iref_pin_off_v = vbn_off
let iref_pin_on_v = vbn_on
let iref_pin_min_v = vbn_min
let iref_pin_max_v = vbn_max
echo "psrc_final_ua = $&psrc_final_ua"
echo "x_final_ua = $&x_final_ua"
echo "psrc_settle_1pct_us = $&psrc_settle_1pct_us"
echo "x_settle_1pct_us = $&x_settle_1pct_us"
echo "psrc_settle_01pct_us = $&psrc_settle_01pct_us"
echo "x_settle_01pct_us = $&x_settle_01pct_us"
echo "vh_off_na = $&vh_off_na"
echo "vr1_off_na = $&vr1_off_na"
echo "vr2_off_na = $&vr2_off_na"
echo "vdd_off_na = $&vdd_off_na"
echo "psrc_off_na = $&psrc_off_na"
echo "x_off_na = $&x_off_na"
echo "ibcmp_off_na = $&ibcmp_off_na"
echo "nm_off_v = $&nm_off_v"
echo "sum_off_v = $&sum_off_v"
echo "iref_pin_off_v = $&iref_pin_off_v"
echo "iref_pin_on_v = $&iref_pin_on_v"
echo "iref_pin_min_v = $&iref_pin_min_v"
echo "iref_pin_max_v = $&iref_pin_max_v"
.endc
.end
