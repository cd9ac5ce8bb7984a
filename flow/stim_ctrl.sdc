# Channel logic constraints

set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_transition 5.0 [get_clocks clk]

# Derate every cell and wire by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Phase pins and code, launched on the falling edge
set_input_delay 0.0 -clock clk -clock_fall [get_ports {cathodic anodic code[*]}]

# Comparator decision
# comp settles within 200 ns of the rising edge that raises the strobe, and
# holds until the falling edge that drops it.
set_input_delay 200.0 -max -clock clk [get_ports comp]
set_input_delay 0.0 -min -clock clk -clock_fall -add_delay [get_ports comp]

# Asynchronous controls
# enable and cal_rst_n only clear their own two-stage synchronisers, whose
# release is timed from clk.
set_false_path -from [get_ports {enable cal_rst_n}]

set_input_transition 1.0 [all_inputs]

# Level shifters and switches of the analog channel
set_output_delay 200.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
