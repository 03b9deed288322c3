current_design adsm_demod

create_clock -name clk -period 30.518 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set asynchronous [get_ports {pwm rst_n}]

# pwm and rst_n change at any time, so they keep a bound on their wire into the synchronisers and no hold check
set_input_delay 0 -clock clk $asynchronous
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

set_output_delay -max 6 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
