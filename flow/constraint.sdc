current_design pz_encoder

# CLK rises at PH1 fall, once every 4 ns
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# comparator decisions
# D is valid 2.0 ns after PH2 rise, which comes 0.2 ns after CLK rise, and holds until
# the next decision, which starts no earlier than the following PH2 rise
set decisions [get_ports {D[*]}]
set_input_delay -clock clk -max 2.2 $decisions
set_input_delay -clock clk -min 0.2 $decisions

# reset, released away from the clock edge
set_input_delay -clock clk -max 1.0 [get_ports RST_N]
set_input_delay -clock clk -min 0.0 [get_ports RST_N]

# output code
set_output_delay -clock clk -max 1.0 [get_ports {Q[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {Q[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
