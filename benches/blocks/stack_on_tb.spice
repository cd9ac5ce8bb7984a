* stack blocks, source and then sink on with WE swept across the supply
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

* stacks under test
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

* phase range markers
vmarktop marktop 0 {vdd/2+3.5}
vmarkbot markbot 0 {vdd/2-3.5}
vmarkmid markmid 0 {vdd/2}

* WE driven 0 -> vh -> 0 in 1.2 ms with the source on, then again with the sink on
vwe wedrv 0 pwl(0 {vdd/2} 20u {vdd/2} 120u 0 620u {vdd} 1.12m 0 1.22m {vdd/2} 1.32m {vdd/2} 1.42m 0 1.92m {vdd} 2.42m 0 2.52m {vdd/2})
rwe wedrv we 1

vg1src g1srcdrv 0 pwl(0 {vdd} 1e-05 {vdd} 1.0005e-05 {2*vdd/3} 0.00122 {2*vdd/3} 0.00122 {vdd})
rg1src g1srcdrv g1src 1k
vg1snk g1snkdrv 0 pwl(0 {0} 0.00131 {0} 0.00131 {vdd/3} 0.00252 {vdd/3} 0.00252 {0})
rg1snk g1snkdrv g1snk 1k
vgs gsdrv 0 {vdd/3}
rgs gsdrv gs 1k
vshort_on short_on_drv 0 0
rshort_on short_on_drv short_on 1k
vgsb gsbdrv 0 {2*vdd/3}
rgsb gsbdrv gsb 1k

.save v(x) v(psrc) i(vwe) v(marktop) v(markbot) v(markmid) v(we)

.control
set num_threads=1
tran 200n 2.55m
let dsrc = v(psrc)-v(we)
let dsnk = v(we)-v(x)
* drop at the top and bottom of each phase's range, on the rising and the falling sweep
meas tran drop_source_top_rising find dsrc when v(we)=v(marktop) cross=1
meas tran drop_source_top_falling find dsrc when v(we)=v(marktop) cross=2
meas tran drop_source_bottom find dsrc when v(we)=v(markbot) cross=2
meas tran psrc_at_top find v(psrc) when v(we)=v(marktop) cross=1
meas tran drop_sink_bottom_falling find dsnk when v(we)=v(markbot) cross=5
meas tran drop_sink_bottom_rising find dsnk when v(we)=v(markbot) cross=6
meas tran drop_sink_top find dsnk when v(we)=v(marktop) cross=3
meas tran x_at_bottom find v(x) when v(we)=v(markbot) cross=5
.endc
.include $ROOT/build/blocks/stack_on_tb.probes.spice
.end
