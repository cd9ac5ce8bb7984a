* Model bench: one code-31 cycle into the electrode at a given trim

.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* The bench script sets trim_code, the model's calibrated trim, before this deck.
* The half step is on, as after a calibration.

xsupply vh vr2 vr1 vret vdd iref 0 bench_supply t_up=5u
xcore vh vr2 vr1 vret vdd 0 iref we
+ bias_en dac4 dac3 dac2 dac1 dac0 source_on sink_on short_on
+ trim5 trim4 trim3 trim2 trim1 trim0 half_on cal_on preset strobe comp channel_core
xelectrode we vret electrode_on 0 bench_electrode
ccomp comp 0 5f

* Code 31 and the half step ramped with the supply, the bias enabled after it,
* and the trim at mid-code, where the logic's reset leaves it, until 8 us
.param bit5 = {floor(trim_code / 32)}
.param bit4 = {floor(trim_code / 16) - 2 * floor(trim_code / 32)}
.param bit3 = {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
.param bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param bit0 = {trim_code - 2 * floor(trim_code / 2)}
vhigh logic_high 0 pwl(0 0 5u {vlogic})
vlow logic_low 0 0
venable bias_s 0 pwl(0 0 5u 0 5.005u {vlogic})
rbias bias_s bias_en 1k
rdac4 logic_high dac4 1k
rdac3 logic_high dac3 1k
rdac2 logic_high dac2 1k
rdac1 logic_high dac1 1k
rdac0 logic_high dac0 1k
vtrim5 trim5_s 0 pwl(0 0 5u {vlogic} 8u {vlogic} 8.005u {bit5 * vlogic})
vtrim4 trim4_s 0 pwl(0 0 5u 0 8u 0 8.005u {bit4 * vlogic})
vtrim3 trim3_s 0 pwl(0 0 5u 0 8u 0 8.005u {bit3 * vlogic})
vtrim2 trim2_s 0 pwl(0 0 5u 0 8u 0 8.005u {bit2 * vlogic})
vtrim1 trim1_s 0 pwl(0 0 5u 0 8u 0 8.005u {bit1 * vlogic})
vtrim0 trim0_s 0 pwl(0 0 5u 0 8u 0 8.005u {bit0 * vlogic})
rtrim5 trim5_s trim5 1k
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k
rhalf logic_high half_on 1k
rcal logic_low cal_on 1k
rpreset logic_low preset 1k
rstrobe logic_low strobe 1k
rshort logic_low short_on 1k

* Cathodic phase from 20 us, anodic phase from 140 us, with 5 ns edges
vsink sink_s 0 pwl(0 0 20u 0 20.005u {vlogic} 120u {vlogic} 120.005u 0)
vsource source_s 0 pwl(0 0 140u 0 140.005u {vlogic} 240u {vlogic} 240.005u 0)
rsink sink_s sink_on 1k
rsource source_s source_on 1k

* Electrode on WE from 10 us
velectrode electrode_on 0 pwl(0 0 10u 0 10.1u 1)

.option abstol=1e-11

* Operating point from gmin stepping: from all-zero supplies a plain Newton
* start put 3.8e169 into the kit's res_xhigh_po voltage coefficient at ss, 0 C
.option noopiter

.control
set num_threads=1
save v(sink_on) v(source_on) v.xelectrode.vs_we#branch
tran 0.5u 250u
let i_we = v.xelectrode.vs_we#branch
let sink = v(sink_on)
let source = v(source_on)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cycle.dat i_we sink source
.endc
.end
