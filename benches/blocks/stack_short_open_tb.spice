* Short opening, then 496 uA from the source into an open WE (2 pF) one microsecond later
.include $ROOT/spice/stack_source.spice
.include $ROOT/spice/stack_source_wells.spice
.include $ROOT/spice/stack_sink.spice
.include $ROOT/spice/stack_sink_wells.spice
.include $ROOT/spice/stack_short.spice
.include $ROOT/spice/stack_short_wells.spice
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
bsource vh psrc i=496u*tanh(v(vh,psrc)/0.1)
rsource vh psrc 10meg
csource psrc 0 0.5p
bsink x 0 i=496u*tanh(v(x)/0.1)
rsink x 0 10meg
csink x 0 0.5p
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
* short closed to 20 us, open at 20 us, anodic 21-41 us
vg1snk g1snk 0 0
vg1src g1srcdrv 0 pwl(0 {vdd} 21u {vdd} 21.005u {2*vdd/3} 41u {2*vdd/3} 41.005u {vdd})
rg1src g1srcdrv g1src 1k
vgs gsdrv 0 pwl(0 {2*vdd/3} 20u {2*vdd/3} 20.005u {vdd/3})
rgs gsdrv gs 1k
vshort_on short_on_drv 0 pwl(0 {vlogic} 20u {vlogic} 20.005u 0)
rshort_on short_on_drv short_on 1k
vgsb gsbdrv 0 pwl(0 {vdd/3} 20u {vdd/3} 20.005u {2*vdd/3})
rgsb gsbdrv gsb 1k
.control
set num_threads=1
tran 10n 60u 0 10n
meas tran g3max max v(xsht_g3) from=20u to=60u
meas tran n2max max v(xsht.n2) from=20u to=60u
meas tran pw3max max v(xsht_pw3) from=20u to=60u
.endc
.include $ROOT/build/blocks/stack_short_open_tb.probes.spice
.end
