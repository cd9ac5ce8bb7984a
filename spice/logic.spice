* Channel logic, co-simulated

* The FSM and the sequencer run as compiled SystemVerilog in d_cosim
* Every output is delayed by logic_delay, which must be no less than the longest
* analog step because d_cosim cannot undo a step. A bench with a short maximum
* step may set a shorter delay with its own .param after this include.
.param logic_delay=400n
.model stim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/stim_cosim.vvp"] delay={logic_delay}

* clk is a digital node: it feeds only the co-simulated registers
.subckt logic clk enable cal_rst_n cathodic anodic code4 code3 code2 code1 code0 comp
+ bias_en dac4 dac3 dac2 dac1 dac0 source_on sink_on short_on
+ trim5 trim4 trim3 trim2 trim1 trim0 half_on cal_on preset strobe cal_done vdd vss

* thresholds and edges of a 1.8 V CMOS gate
.model logic_in adc_bridge in_low={0.4*vlogic} in_high={0.6*vlogic}
.model logic_out dac_bridge out_low=0 out_high={vlogic} t_rise=1n t_fall=1n

* inputs and outputs, most significant bit first as d_cosim expects
ain [comp code4 code3 code2 code1 code0 anodic cathodic cal_rst_n enable]
+ [d_comp d_code4 d_code3 d_code2 d_code1 d_code0 d_anodic d_cathodic d_rst d_enable] logic_in
adut [d_comp d_code4 d_code3 d_code2 d_code1 d_code0 d_anodic d_cathodic d_rst d_enable clk]
+ [q_done q_strobe q_preset q_cal q_half q_trim5 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0
+ q_short q_sink q_source q_dac4 q_dac3 q_dac2 q_dac1 q_dac0 q_bias] stim_logic
aout [q_done q_strobe q_preset q_cal q_half q_trim5 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0
+ q_short q_sink q_source q_dac4 q_dac3 q_dac2 q_dac1 q_dac0 q_bias]
+ [cal_done strobe preset cal_on half_on trim5 trim4 trim3 trim2 trim1 trim0
+ short_on sink_on source_on dac4 dac3 dac2 dac1 dac0 bias_en] logic_out

.ends logic
