* INL bench: both outputs at every code, and the sink trim steps

.include $ROOT/benches/fixture.spice

xsupply vh vr2 vr1 vret vdd iref 0 bench_supply settled=1

* current path, loaded by the comparator's idle input
xbias iref en enb vbn vbc ibcg ibcmp vr1 vdd 0 vbcn bias
xdac sum dac0 dac1 dac2 dac3 dac4 vbn vbc vdd 0 dac_array
xhvn sum pm ibcg vr1 vr2 vdd 0 hv_cascode_n
xpmir pm psrc pcopy vh vr2 0 pmirror
xhvp pcopy nm vr1 vr2 0 hv_cascode_p
xsmir nm x t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b th thb vbcn vr1 0 enb sink_mirror
xcmp x cal calb pre preb strobe comp ibcmp vr1 vdd 0 comparator

* Outputs held where a full-scale phase leaves them, 3 V below vh and 2.5 V
vsource_out psrc_hold 0 {vdd - 3}
vsink_out x_hold 0 2.5
rsource_out psrc_hold psrc 1
rsink_out x_hold x 1

* Code pins through 1 kOhm
vdac0 dac0_s 0 0
vdac1 dac1_s 0 0
vdac2 dac2_s 0 0
vdac3 dac3_s 0 0
vdac4 dac4_s 0 0
rdac0 dac0_s dac0 1k
rdac1 dac1_s dac1 1k
rdac2 dac2_s dac2 1k
rdac3 dac3_s dac3 1k
rdac4 dac4_s dac4 1k

* Level-shifted controls as ls_low leaves them: enabled, trim at mid-code
ven en 0 {vdd / 3}
venb enb 0 0
vt5 t5 0 {vdd / 3}
vtb5 t5b 0 0
vt4 t4 0 0
vtb4 t4b 0 {vdd / 3}
vt3 t3 0 0
vtb3 t3b 0 {vdd / 3}
vt2 t2 0 0
vtb2 t2b 0 {vdd / 3}
vt1 t1 0 0
vtb1 t1b 0 {vdd / 3}
vt0 t0 0 0
vtb0 t0b 0 {vdd / 3}
vth th 0 {vdd / 3}
vthb thb 0 0
vcal cal 0 0
vcalb calb 0 {vdd / 3}
vpre pre 0 0
vpreb preb 0 {vdd / 3}
vstrobe strobe 0 0

* Operating points from gmin stepping: the plain Newton start failed at every
* code and took a third of the run
.option noopiter

.control
set num_threads=1
op

* Every code, both outputs; each op makes a new plot, so levels are read again
echo "code i_source i_sink" > inl.dat
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let high = v(vdd)
  let bits = $code
  foreach bit 0 1 2 3 4
    if bits % 2 > 0.5
      alter @vdac$bit[dc] = high
    else
      alter @vdac$bit[dc] = 0
    end
    let bits = floor(bits / 2)
  end
  op
  let source_ua = 1e6 * i(vsource_out)
  let sink_ua = -1e6 * i(vsink_out)
  echo "$code $&source_ua $&sink_ua" >> inl.dat
end

* Trim steps at code 31: mid-code with and without the half step, each lower
* bit beside mid-code, and code 0 for the top bit
echo "trim half i_source i_sink" > trim.dat
foreach setting 32.1 32.0 33.0 34.0 36.0 40.0 48.0 0.0
  let shifted = v(vr1)
  let bits = floor($setting)
  let half = $setting - bits
  foreach bit 0 1 2 3 4 5
    if bits % 2 > 0.5
      alter @vt$bit[dc] = shifted
      alter @vtb$bit[dc] = 0
    else
      alter @vt$bit[dc] = 0
      alter @vtb$bit[dc] = shifted
    end
    let bits = floor(bits / 2)
  end
  if half > 0.05
    alter @vth[dc] = shifted
    alter @vthb[dc] = 0
  else
    alter @vth[dc] = 0
    alter @vthb[dc] = shifted
  end
  op
  let trim = floor($setting)
  let half_on = ($setting - trim) * 10
  let source_ua = 1e6 * i(vsource_out)
  let sink_ua = -1e6 * i(vsink_out)
  echo "$&trim $&half_on $&source_ua $&sink_ua" >> trim.dat
end
.endc
.end
