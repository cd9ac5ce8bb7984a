* Current path at every code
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

* Code bits decoded from one swept source
vcode code 0 31
bd0 d0s 0 v={vlogic}*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
bd1 d1s 0 v={vlogic}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bd2 d2s 0 v={vlogic}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bd3 d3s 0 v={vlogic}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bd4 d4s 0 v={vlogic}*floor((v(code)+0.5)/16)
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
save all @m.xsink.xbase0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xsink.xbase0.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo "sink_mirror_codes_tb: DC sweep of the code from 31 down to 0"
dc vcode 31 0 -1
let isrc = i(vpsrc)
let isink = -i(vx)
let vsum = v(sum)
let ivh = -i(vsupply)
let ivr1 = -i(esrc_r1)
let ivr2 = -i(esrc_r2)
let ivdd = -i(vlog)
let vnm = v(nm)
let vpm = v(pm)
let vpcopy = v(pcopy)
print code isrc isink vsum ivh ivr1 ivdd

* Index 0 holds code 31 and index 31 holds code 0
let k = 31 - vector(32)
let lsbsrc = (isrc[0] - isrc[31])/31
let lsbsink = (isink[0] - isink[31])/31
let inlsrc = (isrc - isrc[31] - k*lsbsrc)/lsbsrc
let inlsink = (isink - isink[31] - k*lsbsink)/lsbsink
let inl_src_lsb = maximum(abs(inlsrc))
let inl_sink_lsb = maximum(abs(inlsink))
let dnlsrc = vector(31)
let dnlsink = vector(31)
let j = 0
while j < 31
  let dnlsrc[j] = (isrc[j] - isrc[j+1])/lsbsrc - 1
  let dnlsink[j] = (isink[j] - isink[j+1])/lsbsink - 1
  let j = j + 1
end
let dnl_src_lsb = maximum(abs(dnlsrc))
let dnl_sink_lsb = maximum(abs(dnlsink))

* Report
let psrc_code31_ua = isrc[0]*1e6
let psrc_code4_ua = isrc[27]*1e6
let psrc_code0_ua = isrc[31]*1e6
let x_code31_ua = isink[0]*1e6
let x_code4_ua = isink[27]*1e6
let x_code0_ua = isink[31]*1e6
let psrc_step_ua = lsbsrc*1e6
let x_step_ua = lsbsink*1e6
let raw_mismatch_pct = 100*(isink[0]/isrc[0] - 1)
let code4_mismatch_pct = 100*(isink[27]/isrc[27] - 1)
let sum_code0_v = vsum[31]
let sum_code1_v = vsum[30]
let sum_code31_v = vsum[0]
let vh_code31_ua = ivh[0]*1e6
let vh_overhead_code31_ua = (ivh[0] - isrc[0])*1e6
let vr1_code31_ua = ivr1[0]*1e6
let vr2_code31_ua = ivr2[0]*1e6
let vdd_code31_ua = ivdd[0]*1e6
let vh_overhead_code0_ua = (ivh[31] - isrc[31])*1e6
let vr1_code0_ua = ivr1[31]*1e6
let vr2_code0_ua = ivr2[31]*1e6
let vdd_code0_ua = ivdd[31]*1e6
let nm_code31_v = vnm[0]
let pm_code31_v = vpm[0]
let pcopy_code31_v = vpcopy[0]
let unitid = @m.xsink.xbase0.msky130_fd_pr__nfet_g5v0d10v5[id]
let unitgm = @m.xsink.xbase0.msky130_fd_pr__nfet_g5v0d10v5[gm]
let unit_code31_ua = 1e6*unitid[0]
let unit_code1_ua = 1e6*unitid[30]
let unit_gm_id_code31 = unitgm[0]/unitid[0]
let unit_gm_id_code1 = unitgm[30]/unitid[30]
echo "psrc_code31_ua = $&psrc_code31_ua"
echo "psrc_code4_ua = $&psrc_code4_ua"
echo "psrc_code0_ua = $&psrc_code0_ua"
echo "x_code31_ua = $&x_code31_ua"
echo "x_code4_ua = $&x_code4_ua"
echo "x_code0_ua = $&x_code0_ua"
echo "psrc_step_ua = $&psrc_step_ua"
echo "x_step_ua = $&x_step_ua"
echo "inl_src_lsb = $&inl_src_lsb"
echo "inl_sink_lsb = $&inl_sink_lsb"
echo "dnl_src_lsb = $&dnl_src_lsb"
echo "dnl_sink_lsb = $&dnl_sink_lsb"
echo "raw_mismatch_pct = $&raw_mismatch_pct"
echo "code4_mismatch_pct = $&code4_mismatch_pct"
echo "sum_code0_v = $&sum_code0_v"
echo "sum_code1_v = $&sum_code1_v"
echo "sum_code31_v = $&sum_code31_v"
echo "vh_code31_ua = $&vh_code31_ua"
echo "vh_overhead_code31_ua = $&vh_overhead_code31_ua"
echo "vr1_code31_ua = $&vr1_code31_ua"
echo "vr2_code31_ua = $&vr2_code31_ua"
echo "vdd_code31_ua = $&vdd_code31_ua"
echo "vh_overhead_code0_ua = $&vh_overhead_code0_ua"
echo "vr1_code0_ua = $&vr1_code0_ua"
echo "vr2_code0_ua = $&vr2_code0_ua"
echo "vdd_code0_ua = $&vdd_code0_ua"
echo "nm_code31_v = $&nm_code31_v"
echo "pm_code31_v = $&pm_code31_v"
echo "pcopy_code31_v = $&pcopy_code31_v"
echo "unit_code31_ua = $&unit_code31_ua"
echo "unit_code1_ua = $&unit_code1_ua"
echo "unit_gm_id_code31 = $&unit_gm_id_code31"
echo "unit_gm_id_code1 = $&unit_gm_id_code1"
.endc
.end
