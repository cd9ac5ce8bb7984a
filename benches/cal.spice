* Cal bench: one calibration with a short logic delay

.include $ROOT/spice/logic.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* Delay every logic output by 10 ns instead of 400 ns
* The maximum step below must not exceed this delay, because d_cosim cannot
* step back.
.param logic_delay=10n

xsupply vh vr2 vr1 vret vdd iref 0 bench_supply t_up=5u
xchannel vh vr2 vr1 vret vdd 0 iref clk enable cal_rst_n cathodic anodic
+ code4 code3 code2 code1 code0 we cal_done channel
ccal_done cal_done 0 1p

* clock as in the stim bench, rising at 0.5 us
aclock 0 clk bench_clock

* enable and reset release as in the stim bench, through 1 kOhm with 5 ns edges
venable enable_s 0 pwl(0 0 8u 0 8.005u {vlogic})
vreset reset_s 0 pwl(0 0 9u 0 9.005u {vlogic})
renable enable_s enable 1k
rreset reset_s cal_rst_n 1k

* phase and code pins held low, electrode left open
rcathodic cathodic 0 1k
ranodic anodic 0 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

.option abstol=1e-11

* Operating point from gmin stepping: from all-zero supplies a plain Newton
* start put 3.8e169 into the kit's res_xhigh_po voltage coefficient at ss, 0 C
.option noopiter

.control
set num_threads=1
* XSPICE lowers trtol from 7 to 1 for the whole circuit when any A device is
* in it; restore the analog default (design notes, CI over 30 minutes with
* the stacks extracted)
set xtrtol=7
save v(xchannel.xcore.x) v(xchannel.preset) v(xchannel.strobe) v(xchannel.comp)
+ v(xchannel.trim5) v(xchannel.trim4) v(xchannel.trim3) v(xchannel.trim2)
+ v(xchannel.trim1) v(xchannel.trim0) v(cal_rst_n) v(cal_done)
tran 10n 40.5u 0 10n

* Waveforms for the measurement script
let x = v(xchannel.xcore.x)
let preset = v(xchannel.preset)
let strobe = v(xchannel.strobe)
let comp = v(xchannel.comp)
let trim5 = v(xchannel.trim5)
let trim4 = v(xchannel.trim4)
let trim3 = v(xchannel.trim3)
let trim2 = v(xchannel.trim2)
let trim1 = v(xchannel.trim1)
let trim0 = v(xchannel.trim0)
let cal_rst_n = v(cal_rst_n)
let cal_done = v(cal_done)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cal.dat x preset strobe comp trim5 trim4 trim3 trim2 trim1 trim0 cal_rst_n cal_done
.endc
.end
