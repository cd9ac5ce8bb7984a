* WE-end gate divider: fast step against settled level

* rails derived from the supply through 10 Ohm and 100 nF, as the channel sees them
rvh supply vh 1
cvh vh 0 100n
er2 r2_source 0 supply 0 {2/3}
rr2 r2_source vr2 10
cr2 vr2 0 100n
er1 r1_source 0 supply 0 {1/3}
rr1 r1_source vr1 10
cr1 vr1 0 100n
eret ret_source 0 supply 0 0.5
rret ret_source vret 10
cret vret 0 100n
vgnd vss 0 0

* WE at vret, 3 V down at 100 us and back at 300 us, with 10 ns edges through 100 Ohm
vwe we_drive 0 pwl(0 {vdd/2} 100u {vdd/2} 100.01u {vdd/2 - 3} 300u {vdd/2 - 3} 300.01u {vdd/2})
rwe we_drive we 100

.option gmin=1e-15 method=gear

.control
set num_threads=1
tran 10n 500u 0 50n

* ratios 0.5 us after each edge, before the resistors move g3, and settled
meas tran g3_rest find v(g3) at=99u
meas tran g3_fall find v(g3) at=100.5u
meas tran g3_low find v(g3) at=299u
meas tran g3_rise find v(g3) at=300.5u
meas tran g3_back find v(g3) at=499u
meas tran we_rest find v(we) at=99u
meas tran we_low find v(we) at=299u
let dc_ratio = (g3_low - g3_rest) / (we_low - we_rest)
let fall_ratio_pct = 100 * (g3_fall - g3_rest) / (we_low - we_rest) / dc_ratio
let rise_ratio_pct = 100 * (g3_rise - g3_low) / (we_rest - we_low) / dc_ratio
echo "dc_ratio = $&dc_ratio"
echo "fall_ratio_pct = $&fall_ratio_pct"
echo "rise_ratio_pct = $&rise_ratio_pct"
.endc
