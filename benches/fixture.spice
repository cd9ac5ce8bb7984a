* Bench supplies and electrode

* Supplies from one ramped source, rails derived from it
* vh through 1 Ohm and 100 nF, rails through 10 Ohm and 100 nF, vdd through 1 Ohm.
* ngspice starts a transient from the DC value, so only an operating-point bench
* sets settled=1. A rail error is in volts at the full supply and scales with
* the ramp, so the rails keep their order while vh rises and falls.
.subckt bench_supply vh_pin vr2_pin vr1_pin vret_pin vdd_pin iref_pin vss
+ params: t_up=5u t_down=1 settled=0 r2_error=0 r1_error=0 ret_error=0
vsource source vss dc {settled * vdd} pwl(0 0 {t_up} {vdd} {t_down} {vdd} {t_down + t_up} 0)
vlogic logic vss dc {settled * vlogic} pwl(0 0 {t_up} {vlogic} {t_down} {vlogic} {t_down + t_up} 0)

rvh source vh_dec 1
cvh vh_dec vss 100n
vs_vh vh_dec vh_pin 0

er2 r2_src vss source vss {2/3 + r2_error / vdd}
rr2 r2_src r2_dec 10
cr2 r2_dec vss 100n
vs_vr2 r2_dec vr2_pin 0

er1 r1_src vss source vss {1/3 + r1_error / vdd}
rr1 r1_src r1_dec 10
cr1 r1_dec vss 100n
vs_vr1 r1_dec vr1_pin 0

eret ret_src vss source vss {0.5 + ret_error / vdd}
rret ret_src vret_pin 10
cret vret_pin vss 100n

rvdd logic vdd_dec 1
vs_vdd vdd_dec vdd_pin 0

* reference current into the pin
iref vss iref_pin 4u
rref iref_pin vss 100meg
cref iref_pin vss 5p
.ends bench_supply

* Electrode pair: 10 MOhm || 100 nF at each electrode, 5 kOhm of tissue
* The bench switch keeps the electrode off WE until ctl rises
.subckt bench_electrode we ret ctl vss params: tissue=5k
sw_we we we_sw ctl vss bench_switch
vs_we we_sw electrode 0
rwe electrode tissue_we 10meg
cwe electrode tissue_we 100n
rtissue tissue_we tissue_ret {tissue}
rret tissue_ret ret 10meg
cret tissue_ret ret 100n
.model bench_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e14
.ends bench_electrode

* 1 MHz clock for the co-simulated logic, rising at 0.5 us
.model bench_clock d_osc cntl_array=[-1 1] freq_array=[1meg 1meg] init_phase=0
