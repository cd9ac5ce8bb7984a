* stack blocks, all off, WE swept across the supply
.include $ROOT/spice/stack_source.spice
.include $ROOT/spice/stack_source_wells.spice
.include $ROOT/spice/stack_sink.spice
.include $ROOT/spice/stack_sink_wells.spice
.include $ROOT/spice/stack_short.spice
.include $ROOT/spice/stack_short_wells.spice

* supplies from one source, rails through their impedances
vsupply vin 0 {vdd}
rvh vin vh 1
cvh vh 0 100n
evr2 vr2src 0 vin 0 0.6666667
rvr2 vr2src2 vr2 10
cvr2 vr2 0 100n
evr1 vr1src 0 vin 0 0.3333333
rvr1 vr1src2 vr1 10
cvr1 vr1 0 100n
evret vretsrc 0 vin 0 0.5
rvret vretsrc vret 10
cvret vret 0 100n

* source mirror model, 496 uA into psrc with 10 MOhm, compliance near vh
bsource vh psrc i=496u*tanh(v(vh,psrc)/0.1)
rsource vh psrc 10meg
csource psrc 0 0.5p

* sink mirror model, 496 uA out of x with 10 MOhm, compliance near vss
bsink x 0 i=496u*tanh(v(x)/0.1)
rsink x 0 10meg
csink x 0 0.5p

* stacks under test, all off, each WE port through its own probe
xsrc psrc wesrc g1src vh vr2 vr1 vret 0 xsrc_n1 xsrc_n2 xsrc_g3 stack_source
xsrcwells psrc xsrc_n1 xsrc_n2 xsrc_g3 0 stack_source_wells
xsnk x wesnk g1snk vh vr2 vr1 vret 0 xsnk_n1 xsnk_n2 xsnk_g3 xsnk_kw1 xsnk_kw2
+ xsnk_kw3 xsnk_kw4 xsnk_kw5 xsnk_kw6 stack_sink
xsnkwells xsnk_n1 xsnk_n2 xsnk_g3 xsnk_kw1 xsnk_kw2 xsnk_kw3 xsnk_kw4 xsnk_kw5
+ xsnk_kw6 vr2 0 stack_sink_wells
xsht vret wesht gs gsb short_on vh vr2 vr1 0 xsht_pw1 xsht_pw3 xsht_n1 xsht_g3
+ xsht_kw1 xsht_kw2 xsht_kw3 xsht_kw4 xsht_kw5 xsht_kw6 stack_short
xshtwells xsht_pw1 xsht_pw3 xsht_n1 xsht_g3 gs xsht_kw1 xsht_kw2 xsht_kw3 xsht_kw4
+ xsht_kw5 xsht_kw6 vr2 vr1 0 stack_short_wells
vprobesrc we wesrc 0
vprobesnk we wesnk 0
vprobesht we wesht 0

* WE swept 0 -> vh in 1 ms and back
vwe we 0 pwl(0 0 50u 0 1.05m {vdd} 1.1m {vdd} 2.1m 0 2.2m 0)

vg1src g1srcdrv 0 {vdd}
rg1src g1srcdrv g1src 1k
vg1snk g1snkdrv 0 {0}
rg1snk g1snkdrv g1snk 1k
vgs gsdrv 0 {vdd/3}
rgs gsdrv gs 1k
vshort_on short_on_drv 0 0
rshort_on short_on_drv short_on 1k
vgsb gsbdrv 0 {2*vdd/3}
rgsb gsbdrv gsb 1k

* rail probes
vprobevr1 vr1src2 vr1src 0
vprobevr2 vr2src2 vr2src 0

.save i(vprobesrc) i(vprobesnk) i(vprobesht) i(vprobevr1) i(vprobevr2) i(vsupply) i(vwe)

.control
set num_threads=1
tran 200n 2.2m
let a_source = abs(i(vprobesrc))
meas tran we_current_source_max max a_source
meas tran we_current_source_mid avg a_source from=0.3m to=0.8m
let a_sink = abs(i(vprobesnk))
meas tran we_current_sink_max max a_sink
meas tran we_current_sink_mid avg a_sink from=0.3m to=0.8m
let a_short = abs(i(vprobesht))
meas tran we_current_short_max max a_short
meas tran we_current_short_mid avg a_short from=0.3m to=0.8m
let avr1 = abs(i(vprobevr1))
meas tran vr1_current_max max avr1
let avr2 = abs(i(vprobevr2))
meas tran vr2_current_max max avr2
meas tran vr1_current_mid avg avr1 from=0.3m to=0.8m
meas tran vr2_current_mid avg avr2 from=0.3m to=0.8m
.endc
.include $ROOT/build/blocks/stack_off_tb.probes.spice
.end
