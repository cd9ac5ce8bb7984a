* stack blocks, calibration with source and sink on and WE open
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

* source mirror model at 540 uA, x held by a bench source (clamp and preset)
bsource vh psrc i=540u*tanh(v(vh,psrc)/0.1)
rsource vh psrc 10meg
csource psrc 0 0.5p
vxhold x 0 pwl(0 1.0 60u 1.0 60.1u 2.0)

* stacks under test, WE open (2 pF)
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

* short closed until 5 us, both stacks on from 10 us
vg1snk g1snkdrv 0 pwl(0 {0} 1e-05 {0} 1.0005e-05 {vdd/3})
rg1snk g1snkdrv g1snk 1k
vg1src g1srcdrv 0 pwl(0 {vdd} 1e-05 {vdd} 1.0005e-05 {2*vdd/3})
rg1src g1srcdrv g1src 1k
vgs gsdrv 0 pwl(0 {2*vdd/3} 5e-06 {2*vdd/3} 5.005e-06 {vdd/3})
rgs gsdrv gs 1k
vshort_on short_on_drv 0 pwl(0 {vlogic} 5e-06 {vlogic} 5.005e-06 0)
rshort_on short_on_drv short_on 1k
vgsb gsbdrv 0 pwl(0 {vdd/3} 5e-06 {vdd/3} 5.005e-06 {2*vdd/3})
rgsb gsbdrv gsb 1k

.save v(x) v(psrc) i(vxhold) v(we) v(xsrc_g3) v(xsrc_n2) v(xsrc_n1) v(xsnk_g3)

.control
set num_threads=1
tran 20n 110u
let wex = v(we)-v(x)
meas tran we_minus_x_at_1v0 find wex at=55u
meas tran we_minus_x_at_2v0 find wex at=105u
meas tran source_g3_at_1v0 find v(xsrc_g3) at=55u
meas tran source_g3_at_2v0 find v(xsrc_g3) at=105u
meas tran source_n2_at_1v0 find v(xsrc_n2) at=55u
meas tran source_n2_at_2v0 find v(xsrc_n2) at=105u
meas tran source_n1_at_2v0 find v(xsrc_n1) at=105u
meas tran sink_g3_at_2v0 find v(xsnk_g3) at=105u
meas tran i_x_at_2v0 find i(vxhold) at=105u
.endc
.include $ROOT/build/blocks/stack_cal_tb.probes.spice
.end
