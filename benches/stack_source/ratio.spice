* Source stack divider ratio

vsupply supply 0 {vdd}

* stack off, mirror output held by its output resistance
xdut psrc we g1 vh vr2 vr1 vret vss n1 n2 g3 stack_source
xwells psrc n1 n2 g3 vss stack_source_wells
rmirror vh psrc 10meg
cmirror psrc 0 0.5p
rg1 vh g1 1k

.include $ROOT/spice/stack_source_wells.spice
.include $ROOT/benches/stack_ratio.spice
.end
