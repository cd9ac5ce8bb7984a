* Compliance bench: code-31 phases into 1 kOhm, then into 5 kOhm

.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

xsupply vh vr2 vr1 vret vdd iref 0 bench_supply t_up=5u
xcore vh vr2 vr1 vret vdd 0 iref we
+ bias_en dac4 dac3 dac2 dac1 dac0 source_on sink_on short_on
+ trim5 trim4 trim3 trim2 trim1 trim0 half_on cal_on preset strobe comp channel_core
xlow we vret low_on 0 bench_electrode tissue=1k
xhigh we vret high_on 0 bench_electrode tissue=5k
ccomp comp 0 5f

* The bench stands in for the logic: code 31, trim at mid-code, no calibration.
* The inputs rise after the supply ramp, as the datasheet's power-up order asks.
vhigh logic_high 0 pwl(0 0 7u 0 8u {vlogic})
vlow logic_low 0 0
rbias logic_high bias_en 1k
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
rhalf logic_high half_on 1k
rcal logic_low cal_on 1k
rpreset logic_low preset 1k
rstrobe logic_low strobe 1k

* Phases with 5 ns edges: 1 kOhm cycle from 20 us, 5 kOhm cycles from 320 us
* (cathodic first) and 620 us (anodic first). A phase has its least headroom
* only when it comes first.
vsink sink_s 0 pwl(0 0 20u 0 20.005u {vlogic} 120u {vlogic} 120.005u 0
+ 320u 0 320.005u {vlogic} 420u {vlogic} 420.005u 0
+ 740u 0 740.005u {vlogic} 840u {vlogic} 840.005u 0)
vsource source_s 0 pwl(0 0 140u 0 140.005u {vlogic} 240u {vlogic} 240.005u 0
+ 440u 0 440.005u {vlogic} 540u {vlogic} 540.005u 0
+ 620u 0 620.005u {vlogic} 720u {vlogic} 720.005u 0)
vshort short_s 0 pwl(0 0 250u 0 250.005u {vlogic} 300u {vlogic} 300.005u 0
+ 550u 0 550.005u {vlogic} 600u {vlogic} 600.005u 0)
rsink sink_s sink_on 1k
rsource source_s source_on 1k
rshort short_s short_on 1k

* Bench switches to the two electrodes
vlow_on low_on 0 pwl(0 0 10u 0 10.1u 1 305u 1 305.1u 0)
vhigh_on high_on 0 pwl(0 0 310u 0 310.1u 1)

* Converge branch currents to 10 pA: the default of 1 pA made calibration take
* four times the Newton iterations
.option abstol=1e-11

* Operating point from gmin stepping: from all-zero supplies a plain Newton
* start put 3.8e169 into the kit's res_xhigh_po voltage coefficient at ss, 0 C
.option noopiter

.control
set num_threads=1
save v(sink_on) v(source_on) v.xlow.vs_we#branch v.xhigh.vs_we#branch
tran 0.5u 845u
let i_low = v.xlow.vs_we#branch
let i_high = v.xhigh.vs_we#branch
let sink = v(sink_on)
let source = v(source_on)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata compliance.dat i_low i_high sink source
.endc
.end
