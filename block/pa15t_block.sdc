# ==============================================================================
# pa15t_block.sdc    clock and port timing of the routed block
# ==============================================================================

create_clock -name clk -period 10.0 [get_ports clk]

set_input_delay  2.0 -clock clk [get_ports {din[*]}]
set_output_delay 2.0 -clock clk [all_outputs]

set_driving_cell -lib_cell pa15t__inv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
