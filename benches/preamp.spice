* Preamplifier bench: the comparator's input stage swept up and down

.include $ROOT/benches/fixture.spice

xsupply vh vr2 vr1 vret vdd iref 0 bench_supply settled=1

* cal on through its shifter, preset and strobe off
vcal cal_s 0 {vlogic}
rcal cal_s cal_in 1k
xls_cal cal_in cal calb vr1 vdd 0 ls_low
xls_pre 0 pre preb vr1 vdd 0 ls_low
vstrobe strobe 0 0

* bias sink of 5 uA, as the bias block draws it
ibias ib 0 5u

* x driven through the sense switch's own resistance
vx x_s 0 1.5
rx x_s x 1k

xcmp x cal calb pre preb strobe comp ib vr1 vdd 0 comparator
ccomp comp 0 5f

.control
set num_threads=1

* Sweep x across vcm up, then down, each from the last point
op
let low = v(xcmp.vcm) - 0.05
let high = v(xcmp.vcm) + 0.05
set vcm_level = "$&v(xcmp.vcm)"
set low = "$&low"
set high = "$&high"
dc vx $low $high 1e-4
let difference = v(xcmp.pa) - v(xcmp.pb)
meas dc rising_cross find v(x) when difference=0 cross=1
set rising = "$&rising_cross"
dc vx $high $low -1e-4
let difference = v(xcmp.pa) - v(xcmp.pb)
meas dc falling_cross find v(x) when difference=0 cross=1
set falling = "$&falling_cross"

* Report the hysteresis and the offset against vcm
let preamp_hysteresis_mv = 1e3 * abs($rising - $falling)
let preamp_offset_mv = 1e3 * (($rising + $falling) / 2 - $vcm_level)
echo "preamp_hysteresis_mv = $&preamp_hysteresis_mv"
echo "preamp_offset_mv = $&preamp_offset_mv"
.endc
.end
