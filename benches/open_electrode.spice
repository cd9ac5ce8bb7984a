* Open electrode bench: lone phases into a broken electrode wire

.include $ROOT/spice/logic.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* Supplies ramped over 40 us, so that the rails lag vh by less than 0.2 V. With
* rail_error set, vr1 and vr2 sit off by it in the direction that widens the
* middle tier, and vret sits high by it.
.param rail_error=0
xsupply vh vr2 vr1 vret vdd iref 0 bench_supply t_up=40u
+ r2_error={rail_error} r1_error={-rail_error} ret_error={rail_error}
vground vss 0 0
xchannel vh vr2 vr1 vret vdd vss iref clk enable cal_rst_n cathodic anodic
+ code4 code3 code2 code1 code0 we cal_done channel
xelectrode we vret electrode_on 0 bench_electrode tissue=1g
ccal_done cal_done 0 1p

* The clock is digital, rising at 0.5 us and every microsecond after.
aclock 0 clk bench_clock

* Pins through 1 kOhm with 5 ns edges, changing on falling clock edges
venable enable_s 0 pwl(0 0 42u 0 42.005u {vlogic})
vreset reset_s 0 pwl(0 0 43u 0 43.005u {vlogic})
vcode code_s 0 pwl(0 0 38u 0 38.005u {vlogic})
vanodic anodic_s 0 pwl(0 0 84u 0 84.005u {vlogic} 114u {vlogic} 114.005u 0)
vcathodic cathodic_s 0 pwl(0 0 170u 0 170.005u {vlogic} 200u {vlogic} 200.005u 0)
renable enable_s enable 1k
rreset reset_s cal_rst_n 1k
ranodic anodic_s anodic 1k
rcathodic cathodic_s cathodic 1k
rcode4 code_s code4 1k
rcode3 code_s code3 1k
rcode2 code_s code2 1k
rcode1 code_s code1 1k
rcode0 code_s code0 1k

* Electrode connected once calibration is over. Each lone phase drives WE to a
* rail, and the short closes on it 40 clocks after the phase ends.
velectrode electrode_on 0 pwl(0 0 78u 0 78.1u 1)

.option abstol=1e-11 gmin=1e-15 method=gear

* Operating point from gmin stepping: from all-zero supplies a plain Newton
* start put 3.8e169 into the kit's res_xhigh_po voltage coefficient at ss, 0 C
.option noopiter

.control
set num_threads=1
* trtol stays at the 1 that XSPICE sets: at 7 a 1.8 V peak read 0.16 V high,
* at 3 a 5 V peak read 12.29 V (design notes, CI over 30 minutes with the
* stacks extracted)
tran 0.1u 250u 0 0.1u
.endc

.include $ROOT/build/stress/probes.spice
.end
