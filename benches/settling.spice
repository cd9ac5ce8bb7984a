* Settling bench: bias start-up, calibration preset and clamps

.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

xsupply vh vr2 vr1 vret vdd iref 0 bench_supply t_up=5u
xcore vh vr2 vr1 vret vdd 0 iref we
+ bias_en dac4 dac3 dac2 dac1 dac0 source_on sink_on short_on
+ trim5 trim4 trim3 trim2 trim1 trim0 half_on cal_on preset strobe comp channel_core
ccomp comp 0 5f

* Drive the core's 1.8 V controls as the calibration does: code 31, trim at
* mid-code, enable at 8 us, sink, clamp and preset at 12 us, source at 13 us
vhigh logic_high 0 pwl(0 0 5u {vlogic})
vlow logic_low 0 0
venable enable_s 0 pwl(0 0 8u 0 8.005u {vlogic})
vcal cal_s 0 pwl(0 0 12u 0 12.005u {vlogic})
vsource source_s 0 pwl(0 0 13u 0 13.005u {vlogic})
vpreset preset_s 0 pwl(0 0 12u 0 12.005u {vlogic} 14u {vlogic} 14.005u 0
+ 19u 0 19.005u {vlogic} 20u {vlogic} 20.005u 0 25u 0 25.005u {vlogic} 26u {vlogic} 26.005u 0)
rbias enable_s bias_en 1k
rdac4 logic_high dac4 1k
rdac3 logic_high dac3 1k
rdac2 logic_high dac2 1k
rdac1 logic_high dac1 1k
rdac0 logic_high dac0 1k
rtrim5 logic_high trim5 1k
rtrim4 logic_low trim4 1k
rtrim3 logic_low trim3 1k
rtrim2 logic_low trim2 1k
rtrim1 logic_low trim1 1k
rtrim0 logic_low trim0 1k
rhalf logic_low half_on 1k
rcal cal_s cal_on 1k
rsink cal_s sink_on 1k
rsource source_s source_on 1k
rshort logic_low short_on 1k
rpreset preset_s preset 1k
rstrobe logic_low strobe 1k

* Rail the open node each way with 50 uA, half the clamps' range, between presets
iinject 0 we pwl(0 0 15u 0 15.01u 50u 19u 50u 19.01u 0
+ 21u 0 21.01u -50u 25u -50u 25.01u 0)

.option abstol=1e-11

* Operating point from gmin stepping: from all-zero supplies a plain Newton
* start put 3.8e169 into the kit's res_xhigh_po voltage coefficient at ss, 0 C
.option noopiter

.control
set num_threads=1
save v(xcore.x) v(xcore.xcmp.vcm) v(xcore.xpmir.gate) v(bias_en)
tran 20n 27u 0 20n

* Source mirror gate within 5 mV of its level before calibration, from enable
meas tran enable_time when v(bias_en)=0.9 rise=1
meas tran settled find v(xcore.xpmir.gate) at=11.9u
let before = (time gt enable_time) * (time lt 11.9e-6)
let away = before * (abs(v(xcore.xpmir.gate) - settled) gt 5e-3)
let bias_settle_us = (vecmax(away * time) - enable_time) * 1e6
echo "bias_settle_us = $&bias_settle_us"

* Overshoot past the settled clamp level, each way
let error = v(xcore.x) - v(xcore.xcmp.vcm)
meas tran high_peak max v(xcore.x) from=15u to=19u
meas tran high_level find v(xcore.x) at=18.9u
meas tran low_peak min v(xcore.x) from=21u to=25u
meas tran low_level find v(xcore.x) at=24.9u
let clamp_overshoot_mv = 1e3 * max(high_peak - high_level, low_level - low_peak)
echo "clamp_overshoot_mv = $&clamp_overshoot_mv"
echo "clamp_high_v = $&high_level"
echo "clamp_low_v = $&low_level"

* Node against vcm at the end of each 1 us preset from a clamp
meas tran error_high find error at=19.99u
meas tran error_low find error at=25.99u
let preset_error_mv = 1e3 * max(abs(error_high), abs(error_low))
echo "preset_error_mv = $&preset_error_mv"
.endc
.end
