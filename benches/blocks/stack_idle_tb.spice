* Idle stacks: WE-end gates from both ends of their range, then a WE step
.include $ROOT/spice/stack_source.spice
.include $ROOT/spice/stack_source_wells.spice
.include $ROOT/spice/stack_sink.spice
.include $ROOT/spice/stack_sink_wells.spice
.include $ROOT/spice/stack_short.spice
.include $ROOT/spice/stack_short_wells.spice

* supplies at 13.4 V, the stress bench's, rails through their impedances
.param vidle=13.4
vsupply vin 0 {vidle}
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

* mirrors off: psrc and x held only by the mirrors' output resistance
rsource vh psrc 10meg
csource psrc 0 0.5p
rsink x 0 10meg
csink x 0 0.5p

* two sets of stacks, all off, each WE at vret through 5 kOhm
xsrclo psrc welo g1src vh vr2 vr1 vret 0 xsrclo_n1 xsrclo_n2 xsrclo_g3 stack_source
xsrclowells psrc xsrclo_n1 xsrclo_n2 xsrclo_g3 0 stack_source_wells
xsnklo x welo g1snk vh vr2 vr1 vret 0 xsnklo_n1 xsnklo_n2 xsnklo_g3 xsnklo_kw1
+ xsnklo_kw2 xsnklo_kw3 xsnklo_kw4 xsnklo_kw5 xsnklo_kw6 stack_sink
xsnklowells xsnklo_n1 xsnklo_n2 xsnklo_g3 xsnklo_kw1 xsnklo_kw2 xsnklo_kw3
+ xsnklo_kw4 xsnklo_kw5 xsnklo_kw6 vr2 0 stack_sink_wells
xshtlo vret welo gs gsb short_on vh vr2 vr1 0 xshtlo_pw1 xshtlo_pw3 xshtlo_n1
+ xshtlo_g3 xshtlo_kw1 xshtlo_kw2 xshtlo_kw3 xshtlo_kw4 xshtlo_kw5 xshtlo_kw6
+ stack_short
xshtlowells xshtlo_pw1 xshtlo_pw3 xshtlo_n1 xshtlo_g3 gs xshtlo_kw1 xshtlo_kw2
+ xshtlo_kw3 xshtlo_kw4 xshtlo_kw5 xshtlo_kw6 vr2 vr1 0 stack_short_wells
xsrchi psrc wehi g1src vh vr2 vr1 vret 0 xsrchi_n1 xsrchi_n2 xsrchi_g3 stack_source
xsrchiwells psrc xsrchi_n1 xsrchi_n2 xsrchi_g3 0 stack_source_wells
xsnkhi x wehi g1snk vh vr2 vr1 vret 0 xsnkhi_n1 xsnkhi_n2 xsnkhi_g3 xsnkhi_kw1
+ xsnkhi_kw2 xsnkhi_kw3 xsnkhi_kw4 xsnkhi_kw5 xsnkhi_kw6 stack_sink
xsnkhiwells xsnkhi_n1 xsnkhi_n2 xsnkhi_g3 xsnkhi_kw1 xsnkhi_kw2 xsnkhi_kw3
+ xsnkhi_kw4 xsnkhi_kw5 xsnkhi_kw6 vr2 0 stack_sink_wells
xshthi vret wehi gs gsb short_on vh vr2 vr1 0 xshthi_pw1 xshthi_pw3 xshthi_n1
+ xshthi_g3 xshthi_kw1 xshthi_kw2 xshthi_kw3 xshthi_kw4 xshthi_kw5 xshthi_kw6
+ stack_short
xshthiwells xshthi_pw1 xshthi_pw3 xshthi_n1 xshthi_g3 gs xshthi_kw1 xshthi_kw2
+ xshthi_kw3 xshthi_kw4 xshthi_kw5 xshthi_kw6 vr2 vr1 0 stack_short_wells
rwelo welo wedrv 5k
rwehi wehi wedrv 5k
cwelo welo 0 2p
cwehi wehi 0 2p

* WE at vret, then a step to the anodic end (10.17 V at 13.4 V) at 400 us
vwe wedrv 0 pwl(0 {vidle/2} 400u {vidle/2} 400.1u {vidle/2+3.47})

* stacks off, short open
vg1src g1src 0 {vidle}
vg1snk g1snk 0 0
vgs gs 0 {vidle/3}
vgsb gsb 0 {2*vidle/3}
vshort_on short_on 0 0

* Start each WE-end gate at one end of its range: the low set 0.6 V below vr1,
* the high set 0.6 V above vr2.
.ic v(xsrclo_g3)={vidle/3-0.6} v(xsnklo_g3)={vidle/3-0.6} v(xshtlo_g3)={vidle/3-0.6}
.ic v(xsrchi_g3)={2*vidle/3+0.6} v(xsnkhi_g3)={2*vidle/3+0.6} v(xshthi_g3)={2*vidle/3+0.6}

.save v(xsrclo_g3) v(xsnklo_g3) v(xshtlo_g3) v(xsrchi_g3) v(xsnkhi_g3) v(xshthi_g3) v(vret) v(welo) v(wehi)
+ i(vwe) i(vsupply)

.control
set num_threads=1
foreach floor 1e-12 1e-15
  option gmin=$floor
  tran 0.2u 2.4m 0 2u
  echo "gmin = $floor"
  foreach stack src snk sht
    let low = v(x{$stack}lo.g3)
    let high = v(x{$stack}hi.g3)
    let gap = abs(high - low)
    meas tran {$stack}_g3_low_start find low at=0
    meas tran {$stack}_g3_high_start find high at=0
    meas tran {$stack}_g3_low_rest find low at=399u
    meas tran {$stack}_g3_high_rest find high at=399u
    meas tran {$stack}_settle_20mv when gap=0.02 fall=last td=1u
    meas tran {$stack}_g3_step_1ms find low at=1.4m
    meas tran {$stack}_g3_step_2ms find low at=2.4m
  end
  let designed_rest = v(vret)
  meas tran vret_rest find designed_rest at=399u
  let designed_step = v(vret) + 0.4 * (v(welo) - v(vret))
  meas tran designed_g3_step find designed_step at=2.4m
  let designed_short_step = v(vret) + (v(welo) - v(vret)) / 3
  meas tran designed_sht_g3_step find designed_short_step at=2.4m
  meas tran we_current_rest find i(vwe) at=399u
  meas tran we_current_step find i(vwe) at=2.4m
  destroy all
end
.endc
.end
