current_design gavsa_bist

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set macro_inputs [get_ports {ce we a[*] d[*]}]
set results [get_ports {pass done fail fail_addr[*] fail_bit[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# macro pins, sampled at the rising edge (setup 0.3 ns, hold 0.5 ns)
set_output_delay -clock clk -max 0.3 $macro_inputs
set_output_delay -clock clk -min -0.5 $macro_inputs

# q valid 3.5 ns after the edge at ss, moves no sooner than 0.6 ns at ff
set_input_delay -clock clk -max 3.5 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.6 [get_ports {q[*]}]

# start comes from a register on clk beside the block, so it arrives a
# clock-to-output and a short wire after the edge
set_input_delay -clock clk -max 1.0 [get_ports start]
set_input_delay -clock clk -min 0.1 [get_ports start]

# rst_n is asynchronous and is released through the block's own two
# synchroniser flops, so it gets only a bound on its wire and no hold check
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# results, taken by a register on clk outside the block
set_output_delay -clock clk -max 1.0 $results
set_output_delay -clock clk -min 0.0 $results
