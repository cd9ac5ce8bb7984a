* DAC linearity and sum node at every code
.include $ROOT/spice/bias.spice
.include $ROOT/spice/dac_array.spice

* Supplies
vsupply vsrc 0 {vdd}
rvr1 vsrc_r1 vr1 10
esrc_r1 vsrc_r1 0 vsrc 0 0.3333333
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

* Summing node held at 1.2 V
vsum sum 0 1.2

xbias iref en enb vbn vbc ibcg ibcmp vr1 vdd vss vbcn bias
xdac sum d0 d1 d2 d3 d4 vbn vbc vdd vss dac_array
* Bias sinks loaded by bench sources
vibcg ibcg 0 2.9
vibcmp ibcmp 0 1.5

.control
set num_threads=1
echo "dac_array_inl_tb: DC sweep of the code from 31 down to 0, sum held at 1.2 V"
dc vcode 31 0 -1
let isum = -i(vsum)
let k = 31 - vector(32)
let lsb = (isum[0] - isum[31])/31
let inl = (isum - isum[31] - k*lsb)/lsb
let dnl = vector(31)
let j = 0
while j < 31
  let dnl[j] = (isum[j] - isum[j+1])/lsb - 1
  let j = j + 1
end
let dac_code31_ua = isum[0]*1e6
let dac_code4_ua = isum[27]*1e6
let dac_code0_na = isum[31]*1e9
let dac_unit_ua = lsb*1e6
let dac_inl_lsb = maximum(abs(inl))
let dac_dnl_lsb = maximum(abs(dnl))
let vbn_v = v(vbn)[0]
let vbc_v = v(vbc)[0]
let vbcn_v = v(vbcn)[0]
let unit_drain_v = v(xdac.tail1)[0]
let reference_drain_v = v(xbias.mid)[0]
let bit4_source_v = v(xdac.bit4)[0]
let ibcg_ua = -i(vibcg)[0]*1e6
let ibcmp_ua = -i(vibcmp)[0]*1e6
echo "dac_code31_ua = $&dac_code31_ua"
echo "dac_code4_ua = $&dac_code4_ua"
echo "dac_code0_na = $&dac_code0_na"
echo "dac_unit_ua = $&dac_unit_ua"
echo "dac_inl_lsb = $&dac_inl_lsb"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "vbcn_v = $&vbcn_v"
echo "unit_drain_v = $&unit_drain_v"
echo "reference_drain_v = $&reference_drain_v"
echo "bit4_source_v = $&bit4_source_v"
echo "ibcg_ua = $&ibcg_ua"
echo "ibcmp_ua = $&ibcmp_ua"
.endc
.end
