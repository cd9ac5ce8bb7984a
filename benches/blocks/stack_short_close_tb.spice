* short closing on WE near 0 V, near vh, at 3.23 V and at 10.17 V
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

* stacks under test; source and sink off
xsrc psrc we g1src vh vr2 vr1 vret 0 xsrc_n1 xsrc_n2 xsrc_g3 stack_source
xsrcwells psrc xsrc_n1 xsrc_n2 xsrc_g3 0 stack_source_wells
xsnk x we g1snk vh vr2 vr1 vret 0 xsnk_n1 xsnk_n2 xsnk_g3 xsnk_kw1 xsnk_kw2 xsnk_kw3
+ xsnk_kw4 xsnk_kw5 xsnk_kw6 stack_sink
xsnkwells xsnk_n1 xsnk_n2 xsnk_g3 xsnk_kw1 xsnk_kw2 xsnk_kw3 xsnk_kw4 xsnk_kw5
+ xsnk_kw6 vr2 0 stack_sink_wells
xsht vret we gs gsb short_on vh vr2 vr1 0 xsht_pw1 xsht_pw3 xsht_n1 xsht_g3 xsht_kw1
+ xsht_kw2 xsht_kw3 xsht_kw4 xsht_kw5 xsht_kw6 stack_short
xshtwells xsht_pw1 xsht_pw3 xsht_n1 xsht_g3 gs xsht_kw1 xsht_kw2 xsht_kw3 xsht_kw4
+ xsht_kw5 xsht_kw6 vr2 vr1 0 stack_short_wells
cwe we 0 2p

vg1src g1srcdrv 0 {vdd}
rg1src g1srcdrv g1src 1k
vg1snk g1snkdrv 0 {0}
rg1snk g1snkdrv g1snk 1k

* WE preset by bench sources that ramp over 10 us, then release (near 0 V, near vh) or stay (3.23 V, 10.17 V through 5 kOhm)
* closing at 20, 60, 100 and 140 us; opening at 40, 80, 120 and 160 us
vctl1 c1 0 pwl(0 1 19u 1 19.01u 0)
vctl2 c2 0 pwl(0 0 41u 0 41.01u 1 59u 1 59.01u 0)
vctl3 c3 0 pwl(0 0 81u 0 81.01u 1 120u 1 120.01u 0)
vctl4 c4 0 pwl(0 0 121u 0 121.01u 1 160u 1 160.01u 0)
.model benchsw sw vt=0.5 vh=0.1 ron=100 roff=1g
s1 we p1 c1 0 benchsw
vp1 p1 0 0.2
s2 we p2 c2 0 benchsw
vp2 p2 0 pwl(0 {vdd/2} 42u {vdd/2} 52u {vdd-0.2})
s3 we p3 c3 0 benchsw
vp3 p3i 0 pwl(0 {vdd/2} 82u {vdd/2} 92u 3.23)
rp3 p3i p3 5k
s4 we p4 c4 0 benchsw
vp4 p4i 0 pwl(0 {vdd/2} 122u {vdd/2} 132u 10.17)
rp4 p4i p4 5k

vgs gsdrv 0 pwl(0 {vdd/3} 2e-05 {vdd/3} 2.0005e-05 {2*vdd/3} 4e-05 {2*vdd/3} 4.0005e-05 {vdd/3} 6e-05 {vdd/3} 6.0005e-05 {2*vdd/3} 8e-05 {2*vdd/3} 8.0005e-05 {vdd/3} 0.0001 {vdd/3} 0.000100005 {2*vdd/3} 0.00012 {2*vdd/3} 0.000120005 {vdd/3} 0.00014 {vdd/3} 0.000140005 {2*vdd/3} 0.00016 {2*vdd/3} 0.000160005 {vdd/3})
rgs gsdrv gs 1k
vshort_on short_on_drv 0 pwl(0 0 2e-05 0 2.0005e-05 {vlogic} 4e-05 {vlogic} 4.0005e-05 0 6e-05 0 6.0005e-05 {vlogic} 8e-05 {vlogic} 8.0005e-05 0 0.0001 0 0.000100005 {vlogic} 0.00012 {vlogic} 0.000120005 0 0.00014 0 0.000140005 {vlogic} 0.00016 {vlogic} 0.000160005 0)
rshort_on short_on_drv short_on 1k
vgsb gsbdrv 0 pwl(0 {2*vdd/3} 2e-05 {2*vdd/3} 2.0005e-05 {vdd/3} 4e-05 {vdd/3} 4.0005e-05 {2*vdd/3} 6e-05 {2*vdd/3} 6.0005e-05 {vdd/3} 8e-05 {vdd/3} 8.0005e-05 {2*vdd/3} 0.0001 {2*vdd/3} 0.000100005 {vdd/3} 0.00012 {vdd/3} 0.000120005 {2*vdd/3} 0.00014 {2*vdd/3} 0.000140005 {vdd/3} 0.00016 {vdd/3} 0.000160005 {2*vdd/3})
rgsb gsbdrv gsb 1k

.save v(p3) v(p4) i(vp3) i(vp4) v(we) v(vret)

.control
set num_threads=1
tran 20n 180u
meas tran we_after_close_near_0 find v(we) at=39u
meas tran we_after_close_near_vh find v(we) at=79u
meas tran we_after_close_3v23 find v(we) at=119u
meas tran we_after_close_10v17 find v(we) at=159u
meas tran i_short_3v23 find i(vp3) at=119u
meas tran i_short_10v17 find i(vp4) at=159u
let rsh3 = (v(vret)-v(we))/i(vp3)
meas tran r_short_3v23 find rsh3 at=119u
let rsh4 = (v(we)-v(vret))/(0-i(vp4))
meas tran r_short_10v17 find rsh4 at=159u
.endc
.include $ROOT/build/blocks/stack_short_close_tb.probes.spice
.end
