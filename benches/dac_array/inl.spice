* DAC array: sum current at every code

.include $ROOT/spice/bias.spice

* supplies through their source impedances
vsupply supply 0 {vdd}
er1 r1_src 0 supply 0 {1/3}
rr1 r1_src vr1 10
cr1 vr1 0 100n
vlogic logic 0 {vlogic}
rvdd logic vdd 1
vground vss 0 0

* reference current into the bias block, enabled
iiref 0 iref 4u
riref iref 0 100meg
ciref iref 0 5p
een en_src 0 vr1 0 1
renable en_src en 1k
renb enb 0 1k
vibcg ibcg 0 2.9
vibcmp ibcmp 0 1.5
xbias iref en enb vbn vbc ibcg ibcmp vr1 vdd vss vbcn bias

* code bits through 1 kOhm, decoded from one swept source
vcode code 0 31
bd0 d0_src 0 v={vlogic}*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
bd1 d1_src 0 v={vlogic}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bd2 d2_src 0 v={vlogic}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bd3 d3_src 0 v={vlogic}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bd4 d4_src 0 v={vlogic}*floor((v(code)+0.5)/16)
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k

* summing node held where the up-path cascode holds it
vsum sum 0 1.2
xdac sum d0 d1 d2 d3 d4 vbn vbc vdd vss dac_array

.control
set num_threads=1
echo "dac_array inl: code swept from 31 down to 0, sum held at 1.2 V"
dc vcode 31 0 -1

* Endpoint-fit INL and DNL of the sum current
let current = -i(vsum)
let steps = 31 - vector(32)
let lsb = (current[0] - current[31]) / 31
let inl = (current - current[31] - steps * lsb) / lsb
let dnl = vector(31)
let index = 0
while index < 31
  let dnl[index] = (current[index] - current[index + 1]) / lsb - 1
  let index = index + 1
end
let dac_inl_lsb = maximum(abs(inl))
let dac_dnl_lsb = maximum(abs(dnl))
let dac_unit_ua = lsb * 1e6
let dac_code31_ua = current[0] * 1e6
echo "dac_inl_lsb = $&dac_inl_lsb"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_unit_ua = $&dac_unit_ua"
echo "dac_code31_ua = $&dac_code31_ua"
.endc
.end
