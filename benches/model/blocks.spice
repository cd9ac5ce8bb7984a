* Model bench: currents of the DAC, the mirrors and the trim branches

.include $ROOT/benches/fixture.spice

xsupply vh vr2 vr1 vret vdd iref 0 bench_supply settled=1

* Current path, with ammeters on the DAC output and on the copy into the sink master
xbias iref en enb vbn vbc ibcg ibcmp vr1 vdd 0 vbcn bias
xdac sum_dac dac0 dac1 dac2 dac3 dac4 vbn vbc vdd 0 dac_array
vdac_out sum sum_dac 0
xhvn sum pm ibcg vr1 vr2 vdd 0 hv_cascode_n
xpmir pm psrc pcopy vh vr2 0 pmirror
xhvp pcopy nm_copy vr1 vr2 0 hv_cascode_p
vcopy_out nm_copy nm 0
xsmir nm x t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b th thb vbcn vr1 0 enb sink_mirror
xcmp x cal calb pre preb strobe comp ibcmp vr1 vdd 0 comparator

* Source output where the on stack leaves it, sink output at the preset level
vsource_out psrc_hold 0 {vdd - 3}
vsink_out x_hold 0 1.5
rsource_out psrc_hold psrc 1
rsink_out x_hold x 1

* Code 31 through 1 kOhm
vdac_high dac_s 0 {vlogic}
rdac0 dac_s dac0 1k
rdac1 dac_s dac1 1k
rdac2 dac_s dac2 1k
rdac3 dac_s dac3 1k
rdac4 dac_s dac4 1k

* Level-shifted controls as ls_low leaves them: enabled, trim at mid-code, half step on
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

.control
set num_threads=1

op

* Each setting: trim code, then half step; mid-code with the half step first
echo "trim half i_dac i_source i_copy i_sink" > blocks.dat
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
  let dac_ua = 1e6 * i(vdac_out)
  let source_ua = 1e6 * i(vsource_out)
  let copy_ua = 1e6 * i(vcopy_out)
  let sink_ua = -1e6 * i(vsink_out)
  echo "model blocks: trim $&trim, half step $&half_on, sink $&sink_ua uA"
  echo "$&trim $&half_on $&dac_ua $&source_ua $&copy_ua $&sink_ua" >> blocks.dat
end
.endc
.end
