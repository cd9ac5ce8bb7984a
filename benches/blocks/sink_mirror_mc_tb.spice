* Current path mismatch samples
.include $ROOT/spice/bias.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/hv_cascode_n.spice
.include $ROOT/spice/pmirror.spice
.include $ROOT/spice/hv_cascode_p.spice
.include $ROOT/spice/sink_mirror.spice

* Mismatch on
.param MC_MM_SWITCH=1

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
let nsamples = 20
let raw = vector(20)
let raw4 = vector(20)
let inlsrc = vector(20)
let inlsink = vector(20)
let fullsrc = vector(20)
let fullsink = vector(20)
let seed = 1
while seed <= nsamples
  setseed $&seed
  reset
  dc vcode 31 0 -1
  let isrc = i(vpsrc)
  let isink = -i(vx)
  let k = 31 - vector(32)
  let lsbsrc = (isrc[0] - isrc[31])/31
  let lsbsink = (isink[0] - isink[31])/31
  let inls = maximum(abs((isrc - isrc[31] - k*lsbsrc)/lsbsrc))
  let inlk = maximum(abs((isink - isink[31] - k*lsbsink)/lsbsink))
  let r31 = 100*(isink[0]/isrc[0] - 1)
  let r4 = 100*(isink[27]/isrc[27] - 1)
  let i = seed - 1
  let raw[i] = r31
  let raw4[i] = r4
  let inlsrc[i] = inls
  let inlsink[i] = inlk
  let fullsrc[i] = isrc[0]*1e6
  let fullsink[i] = isink[0]*1e6
  echo "sample $&seed: raw_mismatch_pct = $&r31 code4_pct = $&r4 inl_src_lsb = $&inls inl_sink_lsb = $&inlk"
  let seed = seed + 1
end
let raw_mismatch_mean_pct = mean(raw)
let raw_mismatch_sigma_pct = sqrt(mean((raw - mean(raw))^2))
let raw_mismatch_max_pct = maximum(abs(raw))
let code4_mismatch_max_pct = maximum(abs(raw4))
let inl_src_max_lsb = maximum(inlsrc)
let inl_sink_max_lsb = maximum(inlsink)
let psrc_code31_min_ua = minimum(fullsrc)
let psrc_code31_max_ua = maximum(fullsrc)
let x_code31_min_ua = minimum(fullsink)
let x_code31_max_ua = maximum(fullsink)
echo "raw_mismatch_mean_pct = $&raw_mismatch_mean_pct"
echo "raw_mismatch_sigma_pct = $&raw_mismatch_sigma_pct"
echo "raw_mismatch_max_pct = $&raw_mismatch_max_pct"
echo "code4_mismatch_max_pct = $&code4_mismatch_max_pct"
echo "inl_src_max_lsb = $&inl_src_max_lsb"
echo "inl_sink_max_lsb = $&inl_sink_max_lsb"
echo "psrc_code31_min_ua = $&psrc_code31_min_ua"
echo "psrc_code31_max_ua = $&psrc_code31_max_ua"
echo "x_code31_min_ua = $&x_code31_min_ua"
echo "x_code31_max_ua = $&x_code31_max_ua"
.endc
.end
