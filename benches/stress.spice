* Stress bench: power-up to power-down

.include $ROOT/spice/logic.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* Ramp up over 100 us, down over 100 us from 860 us
xsupply vh vr2 vr1 vret vdd iref 0 bench_supply t_up=100u t_down=860u
* The channel's ground is the node vss, so that the probes find it by its port name
vground vss 0 0
xchannel vh vr2 vr1 vret vdd vss iref clk enable cal_rst_n cathodic anodic
+ code4 code3 code2 code1 code0 we cal_done channel
xelectrode we vret electrode_on 0 bench_electrode
ccal_done cal_done 0 1p

* Calibrations railed each way by 50 uA into WE; the full-scale cycle runs on
* the trim that the second leaves. The current flows only while the clamp is
* on, from 116 us and from 157 us, because an ideal source into an open WE
* would charge it past any real leakage.
iinject 0 we pwl(0 0 116u 0 116.01u 50u 141u 50u 141.01u 0
+ 157u 0 157.01u -50u 183u -50u 183.01u 0)

* The clock is digital, rising at 0.5 us and every microsecond after. It feeds
* only the co-simulated registers, and an analog pulse there tripled the run time.
aclock 0 clk bench_clock

* Other pins through 1 kOhm with 5 ns edges, changing on falling clock edges
venable enable_s 0 pwl(0 0 110u 0 110.005u {vlogic})
vreset reset_s 0 pwl(0 0 111u 0 111.005u {vlogic} 150u {vlogic} 150.005u 0
+ 152u 0 152.005u {vlogic} 723u {vlogic} 723.005u 0 725u 0 725.005u {vlogic})
vcode code_s 0 pwl(0 0 100u 0 100.005u {vlogic})

* A code-31 cycle into the electrode. With the electrode open, 20 us phases:
* a cathodic-first cycle, an anodic-first cycle, a lone anodic phase that
* leaves WE near vh when calibration restarts, and after that calibration a
* last cathodic-first cycle, whose short is closed when the supply ramps down.
vcathodic cathodic_s 0 pwl(0 0 230u 0 230.005u {vlogic} 330u {vlogic} 330.005u 0
+ 500u 0 500.005u {vlogic} 520u {vlogic} 520.005u 0
+ 640u 0 640.005u {vlogic} 660u {vlogic} 660.005u 0
+ 770u 0 770.005u {vlogic} 790u {vlogic} 790.005u 0)
vanodic anodic_s 0 pwl(0 0 350u 0 350.005u {vlogic} 450u {vlogic} 450.005u 0
+ 540u 0 540.005u {vlogic} 560u {vlogic} 560.005u 0
+ 600u 0 600.005u {vlogic} 620u {vlogic} 620.005u 0
+ 700u 0 700.005u {vlogic} 720u {vlogic} 720.005u 0
+ 810u 0 810.005u {vlogic} 830u {vlogic} 830.005u 0)
renable enable_s enable 1k
rreset reset_s cal_rst_n 1k
rcathodic cathodic_s cathodic 1k
ranodic anodic_s anodic 1k
rcode4 code_s code4 1k
rcode3 code_s code3 1k
rcode2 code_s code2 1k
rcode1 code_s code1 1k
rcode0 code_s code0 1k

* Electrode on for the code-31 cycle only
velectrode electrode_on 0 pwl(0 0 226u 0 226.1u 1 480u 1 480.1u 0)

* Converge branch currents to 10 pA: the default of 1 pA made calibration take
* four times the Newton iterations
.option abstol=1e-11

* Operating point from gmin stepping: from all-zero supplies a plain Newton
* start put 3.8e169 into the kit's res_xhigh_po voltage coefficient at ss, 0 C
.option noopiter

* Run at a gmin of 1e-15, a thousandth of the default, so that a node held only by
* gmin shows up in the peak. Gear integration, because the trapezoidal rule rang
* on the stiff 1.8 V nodes at the switching edges and put 80 mV on their peak.
.option gmin=1e-15 method=gear

.control
set num_threads=1
* trtol stays at the 1 that XSPICE sets: at 7 a 1.8 V peak read 0.16 V high,
* at 3 a 5 V peak read 12.29 V (design notes, CI over 30 minutes with the
* stacks extracted)
tran 0.4u 980u 0 0.4u
.endc

* stress on every kit device, drawn blocks extracted
.include $ROOT/build/stress/probes.spice
.end
