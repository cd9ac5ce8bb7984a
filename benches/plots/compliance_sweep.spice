* Compliance sweep: code-31 output current against the WE voltage

.include $ROOT/benches/fixture.spice

xsupply vh vr2 vr1 vret vdd iref 0 bench_supply settled=1

* current path, stacks and comparator, wired as in the channel
xbias iref en enb vbn vbc ibcg ibcmp vr1 vdd 0 vbcn bias
xdac sum dac0 dac1 dac2 dac3 dac4 vbn vbc vdd 0 dac_array
xhvn sum pm ibcg vr1 vr2 vdd 0 hv_cascode_n
xpmir pm psrc pcopy vh vr2 0 pmirror
xhvp pcopy nm vr1 vr2 0 hv_cascode_p
xsmir nm x t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b th thb vbcn vr1 0 enb sink_mirror
xsrc psrc we gsource vh vr2 vr1 vret 0 xsrc_n1 xsrc_n2 xsrc_g3 stack_source
xsrcwells psrc xsrc_n1 xsrc_n2 xsrc_g3 0 stack_source_wells
xsnk x we gsink vh vr2 vr1 vret 0 xsnk_n1 xsnk_n2 xsnk_g3 xsnk_kw1 xsnk_kw2 xsnk_kw3
+ xsnk_kw4 xsnk_kw5 xsnk_kw6 stack_sink
xsnkwells xsnk_n1 xsnk_n2 xsnk_g3 xsnk_kw1 xsnk_kw2 xsnk_kw3 xsnk_kw4 xsnk_kw5
+ xsnk_kw6 vr2 0 stack_sink_wells
xsht vret we gs gsb short_on vh vr2 vr1 0 xsht_pw1 xsht_pw3 xsht_n1 xsht_g3 xsht_kw1
+ xsht_kw2 xsht_kw3 xsht_kw4 xsht_kw5 xsht_kw6 stack_short
xshtwells xsht_pw1 xsht_pw3 xsht_n1 xsht_g3 gs xsht_kw1 xsht_kw2 xsht_kw3 xsht_kw4
+ xsht_kw5 xsht_kw6 vr2 vr1 0 stack_short_wells
xcmp x cal calb pre preb strobe comp ibcmp vr1 vdd 0 comparator

* WE held by the bench through 1 Ohm
vwe we_hold 0 {vdd / 2}
rwe we_hold we 1

* Code 31 through 1 kOhm
vcode code_s 0 {vlogic}
rdac0 code_s dac0 1k
rdac1 code_s dac1 1k
rdac2 code_s dac2 1k
rdac3 code_s dac3 1k
rdac4 code_s dac4 1k

* Level-shifted controls: enabled, trim at mid-code with the half step, short open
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
vgs gs 0 {vdd / 3}
vgsb gsb 0 {2 * vdd / 3}
vshort_on short_on 0 0

* Stack gates: source on at vr2, sink off at vss
vgsource gsource 0 {2 * vdd / 3}
vgsink gsink 0 0

.control
set num_threads=1
op
let level = v(vret)
set middle = "$&level"
let level = v(vh)
set top = "$&level"
let level = v(vr1)
set sink_on = "$&level"

* Source from vret up to vh
dc vwe $middle $top 0.1
let v_we = v(we)
let i_source = 1e6 * i(vwe)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata source.dat v_we i_source
let source_mid_ua = i_source[0]
echo "source_mid_ua = $&source_mid_ua"
* A full-scale phase ends 3.47 V from vret (2.48 V in the tissue, 0.99 V on the electrodes)
let level = $middle + 3.47
meas dc source_end_ua find i_source at=$&level

* Sink from vret down to vss, with the source off
alter vgsource dc = $top
alter vgsink dc = $sink_on
dc vwe $middle 0 -0.1
let v_we = v(we)
let i_sink = -1e6 * i(vwe)
wrdata sink.dat v_we i_sink
let sink_mid_ua = i_sink[0]
echo "sink_mid_ua = $&sink_mid_ua"
let level = $middle - 3.47
meas dc sink_end_ua find i_sink at=$&level
.endc
.end
