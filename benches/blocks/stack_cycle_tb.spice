* stack blocks, one full-scale cycle into the electrode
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
rvr2 vr2src vr2 10
cvr2 vr2 0 100n
evr1 vr1src 0 vin 0 0.3333333
rvr1 vr1src vr1 10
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

* stacks under test, each WE port through its own current probe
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

* cathodic 10-110 us, gap, anodic 130-230 us, short closed until 5 us and from 240 us
vg1snk g1snkdrv 0 pwl(0 {0} 1e-05 {0} 1.0005e-05 {vdd/3} 0.00011 {vdd/3} 0.000110005 {0})
rg1snk g1snkdrv g1snk 1k
vg1src g1srcdrv 0 pwl(0 {vdd} 0.00013 {vdd} 0.000130005 {2*vdd/3} 0.00023 {2*vdd/3} 0.000230005 {vdd})
rg1src g1srcdrv g1src 1k
vgs gsdrv 0 pwl(0 {2*vdd/3} 5e-06 {2*vdd/3} 5.005e-06 {vdd/3} 0.00024 {vdd/3} 0.000240005 {2*vdd/3})
rgs gsdrv gs 1k
vshort_on short_on_drv 0 pwl(0 {vlogic} 5e-06 {vlogic} 5.005e-06 0 0.00024 0 0.000240005 {vlogic})
rshort_on short_on_drv short_on 1k
vgsb gsbdrv 0 pwl(0 {vdd/3} 5e-06 {vdd/3} 5.005e-06 {2*vdd/3} 0.00024 {2*vdd/3} 0.000240005 {vdd/3})
rgsb gsbdrv gsb 1k

* electrode: 10 MOhm || 100 nF at each electrode, 5 kOhm tissue, return to vret
vwesense we weel 0
cwe weel tis1 100n
rwe weel tis1 10meg
rtissue tis1 tis2 5k
cre tis2 vret 100n
rre tis2 vret 10meg

.save i(vg1snk) i(vg1src) i(vgs) i(vgsb) i(vwesense) i(vprobesrc) i(vprobesnk) i(vprobesht) v(we) v(vret) v(x) v(psrc) i(vsupply)

.control
set num_threads=1
tran 20n 300u
meas tran i_cathodic avg i(vwesense) from=20u to=110u
meas tran i_anodic avg i(vwesense) from=140u to=230u
let dropsink = v(we)-v(x)
meas tran drop_sink find dropsink at=109.9u
let dropsource = v(psrc)-v(we)
meas tran drop_source find dropsource at=229.9u
let resid = v(we)-v(vret)
meas tran residual find resid at=235u
meas tran residual_end find resid at=299u
meas tran leak_src_cathodic avg i(vprobesrc) from=20u to=110u
* charge drawn from each drive over its edges
meas tran q_g1snk_on integ i(vg1snk) from=9.99u to=11u
meas tran q_g1snk_off integ i(vg1snk) from=109.99u to=111u
meas tran q_g1src_on integ i(vg1src) from=129.99u to=131u
meas tran q_g1src_off integ i(vg1src) from=229.99u to=231u
meas tran q_gs_open integ i(vgs) from=4.99u to=6u
meas tran q_gsb_open integ i(vgsb) from=4.99u to=6u
meas tran q_gs_close integ i(vgs) from=239.99u to=241u
meas tran q_gsb_close integ i(vgsb) from=239.99u to=241u
meas tran leak_sht_cathodic avg i(vprobesht) from=20u to=110u
meas tran leak_snk_anodic avg i(vprobesnk) from=140u to=230u
meas tran leak_sht_anodic avg i(vprobesht) from=140u to=230u
.endc
.include $ROOT/build/blocks/stack_cycle_tb.probes.spice
.end
