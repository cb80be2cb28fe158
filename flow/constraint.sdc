# arnica_cal constraints

current_design arnica_cal

# Clock
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cell and net delays by 5 %, at both corners
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

# Drive the inputs and load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Take the decisions at most 4 ns after CLK rises, the read access limit
set_input_delay -max 4.0 -clock clk [get_ports {q[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {q[*]}]

# Settle the codes and READY 4 ns before SAE, which rises at least 0.5 ns after CLK.
# The 0.5 ns is the timing testbench's CLK to SAE (0.56 ns at ff_hot, the fastest
# corner), so the budget holds at every corner.
set_output_delay -max 3.5 -clock clk [get_ports {trim[*] ready}]
set_output_delay -min 0.0 -clock clk [get_ports {trim[*] ready}]

# Meet the core's CAL register at the rising edge
set_output_delay -max 1.0 -clock clk [get_ports cal]
set_output_delay -min 0.0 -clock clk [get_ports cal]

# RST_N is asynchronous, and its release reaches the search through the two-stage
# synchroniser. Its paths are bounded to half a period instead, with no hold check.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
