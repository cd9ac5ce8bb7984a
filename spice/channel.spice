* Stimulator channel

* Analog core, driven at the logic's 1.8 V outputs
.subckt channel_core vh vr2 vr1 vret vdd vss iref we
+ bias_en dac4 dac3 dac2 dac1 dac0 source_on sink_on short_on
+ trim5 trim4 trim3 trim2 trim1 trim0 half_on cal_on preset strobe comp

* level shifters
xls_en bias_en en enb vr1 vdd vss ls_low
xls_cal cal_on cal calb vr1 vdd vss ls_low
xls_pre preset pre preb vr1 vdd vss ls_low
xls_t0 trim0 t0 t0b vr1 vdd vss ls_low
xls_t1 trim1 t1 t1b vr1 vdd vss ls_low
xls_t2 trim2 t2 t2b vr1 vdd vss ls_low
xls_t3 trim3 t3 t3b vr1 vdd vss ls_low
xls_t4 trim4 t4 t4b vr1 vdd vss ls_low
xls_t5 trim5 t5 t5b vr1 vdd vss ls_low
xls_th half_on th thb vr1 vdd vss ls_low
xls_sink sink_on gsink gsinkb vr1 vdd vss ls_low
xls_source source_on gsource gsourceb vh vr2 vr1 vdd vss ls_top
xls_short short_on gshort gshortb vr2 vr1 vdd vss ls_mid

* current path
xbias iref en enb vbn vbc ibcg ibcmp vr1 vdd vss vbcn bias
xdac sum dac0 dac1 dac2 dac3 dac4 vbn vbc vdd vss dac_array
xhvn sum pm ibcg vr1 vr2 vdd vss hv_cascode_n
xpmir pm psrc pcopy vh vr2 vss pmirror
xhvp pcopy nm vr1 vr2 vss hv_cascode_p
xsmir nm x t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b th thb vbcn vr1 vss enb sink_mirror

* output stacks, with the well junctions that the extraction leaves out
xsrc psrc we gsourceb vh vr2 vr1 vret vss src_n1 src_n2 src_g3 stack_source
xsrcwells psrc src_n1 src_n2 src_g3 vss stack_source_wells
xsnk x we gsink vh vr2 vr1 vret vss snk_n1 snk_n2 snk_g3
+ snk_kw1 snk_kw2 snk_kw3 snk_kw4 snk_kw5 snk_kw6 stack_sink
xsnkwells snk_n1 snk_n2 snk_g3 snk_kw1 snk_kw2 snk_kw3 snk_kw4 snk_kw5 snk_kw6 vr2 vss
+ stack_sink_wells
xsht vret we gshort gshortb short_on vh vr2 vr1 vss sht_pw1 sht_pw3 sht_n1 sht_g3
+ sht_kw1 sht_kw2 sht_kw3 sht_kw4 sht_kw5 sht_kw6 stack_short
xshtwells sht_pw1 sht_pw3 sht_n1 sht_g3 gshort sht_kw1 sht_kw2 sht_kw3 sht_kw4 sht_kw5 sht_kw6
+ vr2 vr1 vss stack_short_wells

* comparator with sense, clamp and preset
xcmp x cal calb pre preb strobe comp ibcmp vr1 vdd vss comparator

.ends channel_core

* Channel with its logic
.subckt channel vh vr2 vr1 vret vdd vss iref clk enable cal_rst_n cathodic anodic
+ code4 code3 code2 code1 code0 we cal_done

xlogic clk enable cal_rst_n cathodic anodic code4 code3 code2 code1 code0 comp
+ bias_en dac4 dac3 dac2 dac1 dac0 source_on sink_on short_on
+ trim5 trim4 trim3 trim2 trim1 trim0 half_on cal_on preset strobe cal_done vdd vss logic

xcore vh vr2 vr1 vret vdd vss iref we
+ bias_en dac4 dac3 dac2 dac1 dac0 source_on sink_on short_on
+ trim5 trim4 trim3 trim2 trim1 trim0 half_on cal_on preset strobe comp channel_core

.ends channel
