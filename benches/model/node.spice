* Model bench: capacitance of the calibration node

.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* The bench script sets trim_code (half step off), inject_first and
* inject_second before this deck. trim_code is the code that balances source
* and sink best in the block operating points, and each injection cancels
* what remains there, plus or minus a small step, so the node drifts slowly
* even when the trim cannot balance the sink.

xsupply vh vr2 vr1 vret vdd iref 0 bench_supply t_up=5u
xcore vh vr2 vr1 vret vdd 0 iref we
+ bias_en dac4 dac3 dac2 dac1 dac0 source_on sink_on short_on
+ trim5 trim4 trim3 trim2 trim1 trim0 half_on cal_on preset strobe comp channel_core
ccomp comp 0 5f

* Code 31 ramped with the supply, and the trim at mid-code, where the logic's
* reset leaves it, until 5.5 us
.param bit5 = {floor(trim_code / 32)}
.param bit4 = {floor(trim_code / 16) - 2 * floor(trim_code / 32)}
.param bit3 = {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
.param bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param bit0 = {trim_code - 2 * floor(trim_code / 2)}
vhigh logic_high 0 pwl(0 0 5u {vlogic})
vlow logic_low 0 0
rdac4 logic_high dac4 1k
rdac3 logic_high dac3 1k
rdac2 logic_high dac2 1k
rdac1 logic_high dac1 1k
rdac0 logic_high dac0 1k
vtrim5 trim5_s 0 pwl(0 0 5u {vlogic} 5.5u {vlogic} 5.505u {bit5 * vlogic})
vtrim4 trim4_s 0 pwl(0 0 5u 0 5.5u 0 5.505u {bit4 * vlogic})
vtrim3 trim3_s 0 pwl(0 0 5u 0 5.5u 0 5.505u {bit3 * vlogic})
vtrim2 trim2_s 0 pwl(0 0 5u 0 5.5u 0 5.505u {bit2 * vlogic})
vtrim1 trim1_s 0 pwl(0 0 5u 0 5.5u 0 5.505u {bit1 * vlogic})
vtrim0 trim0_s 0 pwl(0 0 5u 0 5.5u 0 5.505u {bit0 * vlogic})
rtrim5 trim5_s trim5 1k
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k
rhalf logic_low half_on 1k
rstrobe logic_low strobe 1k

* The calibration's order with 5 ns edges: enable, short, then sink, clamp and
* preset, then the source; two integrations from 12 us and from 15 us
* The node's own current still settles by 0.05 uA until about 12 us, which
* would show as 2.5 % of capacitance.
venable bias_s 0 pwl(0 0 5u 0 5.005u {vlogic})
vshort short_s 0 pwl(0 0 5u 0 5.005u {vlogic} 6u {vlogic} 6.005u 0)
vcal cal_s 0 pwl(0 0 6u 0 6.005u {vlogic})
vsource source_s 0 pwl(0 0 7u 0 7.005u {vlogic})
vpreset preset_s 0 pwl(0 0 6u 0 6.005u {vlogic} 12u {vlogic} 12.005u 0
+ 14u 0 14.005u {vlogic} 15u {vlogic} 15.005u 0)
rbias bias_s bias_en 1k
rshort short_s short_on 1k
rsink cal_s sink_on 1k
rcal cal_s cal_on 1k
rsource source_s source_on 1k
rpreset preset_s preset 1k

* Bench current into WE, one value in each integration
* It starts once the sink stack holds WE, because it would charge an open WE
* during the supply ramp.
iinject 0 inject pwl(0 0 6u 0 6.1u {inject_first} 14.5u {inject_first} 14.6u {inject_second})
vinject inject we 0

.option abstol=1e-11

* Operating point from gmin stepping: from all-zero supplies a plain Newton
* start put 3.8e169 into the kit's res_xhigh_po voltage coefficient at ss, 0 C
.option noopiter

.control
set num_threads=1
save v(xcore.x) v(we) v(preset) vinject#branch
tran 10n 17u 0 20n
let x = v(xcore.x)
let v_we = v(we)
let preset = v(preset)
let i_inject = vinject#branch
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata node.dat x v_we preset i_inject
.endc
.end
