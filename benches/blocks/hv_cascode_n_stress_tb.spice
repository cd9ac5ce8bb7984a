* Terminal voltages of every current-path device
.include $ROOT/spice/bias.spice
.include $ROOT/spice/dac_array.spice
.include $ROOT/spice/hv_cascode_n.spice
.include $ROOT/spice/pmirror.spice
.include $ROOT/spice/hv_cascode_p.spice
.include $ROOT/spice/sink_mirror.spice

* Supplies and rails from one source
vsupply vsrc 0 {vdd}
rvh vsrc vh 1
cvh vh 0 100n
esrc_r2 vsrc_r2 0 vsrc 0 0.6666667
rvr2 vsrc_r2 vr2 10
cvr2 vr2 0 100n
esrc_r1 vsrc_r1 0 vsrc 0 0.3333333
rvr1 vsrc_r1 vr1 10
cvr1 vr1 0 100n
vlog vlsrc 0 {vlogic}
rvdd vlsrc vdd 1
vgnd vss 0 0

* Reference current
iiref 0 iref 4u
riref iref 0 100meg
ciref iref 0 5p

* Enable pair at vr1 level
venable enc 0 pwl(0 0 25u 0 25.005u 1 62u 1 62.005u 0)
ben en_s 0 v=v(vr1)*v(enc)
benb enb_s 0 v=v(vr1)*(1-v(enc))
ren en_s en 1k
renb enb_s enb 1k

* Code 31, and 0 from 55 us to 60 us
vd0 d0s 0 pwl(0 {vlogic} 55u {vlogic} 55.005u 0 60u 0 60.005u {vlogic})
vd1 d1s 0 pwl(0 {vlogic} 55u {vlogic} 55.005u 0 60u 0 60.005u {vlogic})
vd2 d2s 0 pwl(0 {vlogic} 55u {vlogic} 55.005u 0 60u 0 60.005u {vlogic})
vd3 d3s 0 pwl(0 {vlogic} 55u {vlogic} 55.005u 0 60u 0 60.005u {vlogic})
vd4 d4s 0 pwl(0 {vlogic} 55u {vlogic} 55.005u 0 60u 0 60.005u {vlogic})
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k

* Trim at mid-code 32 with the half step on
vtrim5 tr5 0 1
vtrim4 tr4 0 0
vtrim3 tr3 0 0
vtrim2 tr2 0 0
vtrim1 tr1 0 0
vtrim0 tr0 0 0
vtrimh trh 0 1
bt5 t5s 0 v=v(vr1)*v(tr5)
bt5b t5bs 0 v=v(vr1)*(1-v(tr5))
bt4 t4s 0 v=v(vr1)*v(tr4)
bt4b t4bs 0 v=v(vr1)*(1-v(tr4))
bt3 t3s 0 v=v(vr1)*v(tr3)
bt3b t3bs 0 v=v(vr1)*(1-v(tr3))
bt2 t2s 0 v=v(vr1)*v(tr2)
bt2b t2bs 0 v=v(vr1)*(1-v(tr2))
bt1 t1s 0 v=v(vr1)*v(tr1)
bt1b t1bs 0 v=v(vr1)*(1-v(tr1))
bt0 t0s 0 v=v(vr1)*v(tr0)
bt0b t0bs 0 v=v(vr1)*(1-v(tr0))
bth ths 0 v=v(vr1)*v(trh)
bthb thbs 0 v=v(vr1)*(1-v(trh))
rt5 t5s t5 1k
rt5b t5bs t5b 1k
rt4 t4s t4 1k
rt4b t4bs t4b 1k
rt3 t3s t3 1k
rt3b t3bs t3b 1k
rt2 t2s t2 1k
rt2b t2bs t2b 1k
rt1 t1s t1 1k
rt1b t1bs t1b 1k
rt0 t0s t0 1k
rt0b t0bs t0b 1k
rth ths th 1k
rthb thbs thb 1k

* Outputs swept over their whole range, enable low, high, at code 0, and low again
vpsrc psrc 0 pwl(0 {vdd-2.3} 2u {vdd-2.3} 12u 8 22u {vdd} 24u {vdd-2.3} 30u {vdd-2.3} 40u 8 50u {vdd} 52u {vdd-2.3}
+ 55u {vdd-2.3} 57.5u 8 60u {vdd-2.3} 62u {vdd-2.3} 67u 8 72u {vdd})
vx x 0 pwl(0 2 2u 2 12u 0 22u {vdd/3} 24u 2 30u 2 40u 0 50u {vdd/3} 52u 2 55u 2 57.5u 0 60u 2 62u 2 67u 0 72u {vdd/3})
vibcmp ibcmp 0 1.5

* Current path
xbias iref en enb vbn vbc ibcg ibcmp vr1 vdd vss vbcn bias
xdac sum d0 d1 d2 d3 d4 vbn vbc vdd vss dac_array
xup sum pm ibcg vr1 vr2 vdd vss hv_cascode_n
xpmirror pm psrc pcopy vh vr2 vss pmirror
xdown pcopy nm vr1 vr2 vss hv_cascode_p
xsink nm x t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b th thb vbcn vr1 vss enb sink_mirror

.control
set num_threads=1
echo "hv_cascode_n_stress_tb: outputs swept with enable low, high, at code 0, and low again"
tran 20n 75u 0 20n
.endc
.include $ROOT/build/blocks/hv_cascode_n_stress_tb.probes.spice
.end
