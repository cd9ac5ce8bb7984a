* Short stack divider ratio

vsupply supply 0 {vdd}

* short open, its drive at the ls_mid levels and the logic input low
xdut vret we gs gsb short_on vh vr2 vr1 vss pw1 pw3 n1 g3 kw1 kw2 kw3 kw4 kw5 kw6 stack_short
xwells pw1 pw3 n1 g3 gs kw1 kw2 kw3 kw4 kw5 kw6 vr2 vr1 vss stack_short_wells
rgs vr1 gs 1k
rgsb vr2 gsb 1k
rshort_on short_on 0 1k

.include $ROOT/spice/stack_short_wells.spice
.include $ROOT/benches/stack_ratio.spice
.end
