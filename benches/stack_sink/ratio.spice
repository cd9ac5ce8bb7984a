* Sink stack divider ratio

vsupply supply 0 {vdd}

* stack off, mirror output held by its output resistance
xdut x we g1 vh vr2 vr1 vret vss n1 n2 g3 kw1 kw2 kw3 kw4 kw5 kw6 stack_sink
xwells n1 n2 g3 kw1 kw2 kw3 kw4 kw5 kw6 vr2 vss stack_sink_wells
rmirror x 0 10meg
cmirror x 0 0.5p
rg1 g1 0 1k

.include $ROOT/spice/stack_sink_wells.spice
.include $ROOT/benches/stack_ratio.spice
.end
