* stack blocks, open-electrode cycles and a calibration start from vh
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

* calibration preset and clamp on x: 1.5 V through 2 kOhm while cal is high, clamp to 1.0..2.0 V
vcal cal 0 pwl(0 0 240u 0 240.01u 1 280u 1 280.01u 0)
spreset x xpre cal 0 preswitch
.model preswitch sw vt=0.5 vh=0.1 ron=2k roff=1g
vpreset xpre 0 1.5
dclamphi x xhi clampdiode
vclamphi xhi 0 1.6
dclamplo xlo x clampdiode
vclamplo xlo 0 1.4
sclamp1 xhi xhi2 cal 0 preswitch
.model clampdiode d is=1e-14 n=1

* stacks under test, open electrode (2 pF only)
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

* A: cathodic 10-40 us, anodic 45-75 us, short 80-100 us
* B: anodic 105-135 us, cathodic 140-170 us, short 175-195 us
* C: anodic 200-230 us, calibration with source and sink on 240-280 us, short from 285 us
vg1snk g1snkdrv 0 pwl(0 {0} 1e-05 {0} 1.0005e-05 {vdd/3} 4e-05 {vdd/3} 4.0005e-05 {0} 0.00014 {0} 0.000140005 {vdd/3} 0.00017 {vdd/3} 0.000170005 {0} 0.00024 {0} 0.000240005 {vdd/3} 0.00028 {vdd/3} 0.000280005 {0})
rg1snk g1snkdrv g1snk 1k
vg1src g1srcdrv 0 pwl(0 {vdd} 4.5e-05 {vdd} 4.5005e-05 {2*vdd/3} 7.5e-05 {2*vdd/3} 7.5005e-05 {vdd} 0.000105 {vdd} 0.000105005 {2*vdd/3} 0.000135 {2*vdd/3} 0.000135005 {vdd} 0.0002 {vdd} 0.000200005 {2*vdd/3} 0.00023 {2*vdd/3} 0.000230005 {vdd} 0.00024 {vdd} 0.000240005 {2*vdd/3} 0.00028 {2*vdd/3} 0.000280005 {vdd})
rg1src g1srcdrv g1src 1k
vgs gsdrv 0 pwl(0 {2*vdd/3} 5e-06 {2*vdd/3} 5.005e-06 {vdd/3} 8e-05 {vdd/3} 8.0005e-05 {2*vdd/3} 0.0001 {2*vdd/3} 0.000100005 {vdd/3} 0.000175 {vdd/3} 0.000175005 {2*vdd/3} 0.000195 {2*vdd/3} 0.000195005 {vdd/3} 0.000285 {vdd/3} 0.000285005 {2*vdd/3})
rgs gsdrv gs 1k
vshort_on short_on_drv 0 pwl(0 {vlogic} 5e-06 {vlogic} 5.005e-06 0 8e-05 0 8.0005e-05 {vlogic} 0.0001 {vlogic} 0.000100005 0 0.000175 0 0.000175005 {vlogic} 0.000195 {vlogic} 0.000195005 0 0.000285 0 0.000285005 {vlogic})
rshort_on short_on_drv short_on 1k
vgsb gsbdrv 0 pwl(0 {vdd/3} 5e-06 {vdd/3} 5.005e-06 {2*vdd/3} 8e-05 {2*vdd/3} 8.0005e-05 {vdd/3} 0.0001 {vdd/3} 0.000100005 {2*vdd/3} 0.000175 {2*vdd/3} 0.000175005 {vdd/3} 0.000195 {vdd/3} 0.000195005 {2*vdd/3} 0.000285 {2*vdd/3} 0.000285005 {vdd/3})
rgsb gsbdrv gsb 1k

.save v(vret) v(x) v(psrc) i(vsupply) v(we)

.control
set num_threads=1
tran 20n 300u 0 10n
meas tran we_after_cath find v(we) at=44u
meas tran we_after_anod find v(we) at=139u
meas tran we_cal_start find v(we) at=239u
meas tran we_cal find v(we) at=279u
meas tran we_end find v(we) at=299u
.endc
.include $ROOT/build/blocks/stack_open_tb.probes.spice
.end
