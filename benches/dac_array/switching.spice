* DAC array: driver overshoot at the code edges

.include $ROOT/spice/bias.spice
.csparam logic_supply={vlogic}
.option method=gear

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

* code bits straight from ideal sources with 1 ns edges, as the logic drives them
* Codes 0, 31, 0, 21, 10, 21 and 0 switch every bit both ways, all bits
* together and neighbours against each other.
.param edge=1n
vd0 d0 0 pwl(0 0 10n 0 {10n+edge} {vlogic} 30n {vlogic} {30n+edge} 0 50n 0 {50n+edge} {vlogic}
+ 70n {vlogic} {70n+edge} 0 90n 0 {90n+edge} {vlogic} 110n {vlogic} {110n+edge} 0)
vd1 d1 0 pwl(0 0 10n 0 {10n+edge} {vlogic} 30n {vlogic} {30n+edge} 0 70n 0 {70n+edge} {vlogic}
+ 90n {vlogic} {90n+edge} 0)
vd2 d2 0 pwl(0 0 10n 0 {10n+edge} {vlogic} 30n {vlogic} {30n+edge} 0 50n 0 {50n+edge} {vlogic}
+ 70n {vlogic} {70n+edge} 0 90n 0 {90n+edge} {vlogic} 110n {vlogic} {110n+edge} 0)
vd3 d3 0 pwl(0 0 10n 0 {10n+edge} {vlogic} 30n {vlogic} {30n+edge} 0 70n 0 {70n+edge} {vlogic}
+ 90n {vlogic} {90n+edge} 0)
vd4 d4 0 pwl(0 0 10n 0 {10n+edge} {vlogic} 30n {vlogic} {30n+edge} 0 50n 0 {50n+edge} {vlogic}
+ 70n {vlogic} {70n+edge} 0 90n 0 {90n+edge} {vlogic} 110n {vlogic} {110n+edge} 0)

* summing node held where the up-path cascode holds it
vsum sum 0 1.2
xdac sum d0 d1 d2 d3 d4 vbn vbc vdd vss dac_array

.save v(d0) v(d1) v(d2) v(d3) v(d4) v(vdd) v(vss) v(sum)
.save v(xdac.dn0) v(xdac.dn1) v(xdac.dn2) v(xdac.dn3) v(xdac.dn4)
.save v(xdac.dp0) v(xdac.dp1) v(xdac.dp2) v(xdac.dp3) v(xdac.dp4)
.save v(xdac.bit0) v(xdac.bit1) v(xdac.bit2) v(xdac.bit3) v(xdac.bit4)

.control
set num_threads=1
echo "dac_array switching: codes 0, 31, 0, 21, 10, 21, 0 with 1 ns edges, sum held at 1.2 V"
* A 2.5 ps maximum step moves thin_over_mv by less than 0.1 mV.
tran 1p 125n 0 10p

* Largest voltage between any two terminals of a device
* Note that c and e are constants in ngspice, so no argument may take those names.
define high(first, second) (first + second + abs(first - second)) / 2
define low(first, second) (first + second - abs(first - second)) / 2
define spread3(first, second, third) high(high(first, second), third) - low(low(first, second), third)
define spread4(first, second, third, fourth) high(high(first, second), high(third, fourth)) - low(low(first, second), low(third, fourth))

* Largest spread of every 1.8 V device, by the schematic's names
let thin_peak_v = 0
set thin_where = none
let vdd_net = v(vdd)
let vss_net = v(vss)
let sum_net = v(sum)
foreach bit 0 1 2 3 4
  let d = v(d$bit)
  let dn = v(xdac.dn$bit)
  let dp = v(xdac.dp$bit)
  let steered = v(xdac.bit$bit)
  let dp_low = 1000 * minimum(dp)
  let dp_high = 1000 * (maximum(dp) - logic_supply)
  let dn_low = 1000 * minimum(dn)
  let dn_high = 1000 * (maximum(dn) - logic_supply)
  echo "dac_array switching: bit $bit, dp from $&dp_low mV to vlogic + $&dp_high mV, dn from $&dn_low mV to vlogic + $&dn_high mV"

  let peak = maximum(spread3(dn, d, vdd_net))
  if peak > thin_peak_v
    let thin_peak_v = peak
    set thin_where = xinvp$bit
  end
  let peak = maximum(spread3(dn, d, vss_net))
  if peak > thin_peak_v
    let thin_peak_v = peak
    set thin_where = xinvn$bit
  end
  let peak = maximum(spread3(dp, dn, vdd_net))
  if peak > thin_peak_v
    let thin_peak_v = peak
    set thin_where = xbufp$bit
  end
  let peak = maximum(spread3(dp, dn, vss_net))
  if peak > thin_peak_v
    let thin_peak_v = peak
    set thin_where = xbufn$bit
  end
  let peak = maximum(spread4(sum_net, dp, steered, vss_net))
  if peak > thin_peak_v
    let thin_peak_v = peak
    set thin_where = xsum$bit
  end
  let peak = maximum(spread4(vdd_net, dn, steered, vss_net))
  if peak > thin_peak_v
    let thin_peak_v = peak
    set thin_where = xdump$bit
  end
end

* Overshoot past the logic supply
let thin_over_mv = 0
if thin_peak_v > logic_supply
  let thin_over_mv = 1000 * (thin_peak_v - logic_supply)
end
echo "dac_array switching: largest spread $&thin_peak_v V, on xdac.$thin_where"
echo "thin_over_mv = $&thin_over_mv"
.endc
.end
