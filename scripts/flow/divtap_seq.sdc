# divtap_seq constraints

current_design divtap_seq

# Clock
create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# EN and RST_N come from SoC registers on CLK, so the clear's release through EN & RST_N gets recovery and removal checks
set_input_delay -clock clk -max 10.0 [get_ports {EN RST_N}] ;# half the period for the SoC's register and wiring
set_input_delay -clock clk -min 0.2 [get_ports {EN RST_N}]  ;# a fast register's clock-to-output, with no credit for its clock tree

# READY goes to the SoC on CLK, clamp and bias_en to the analog core
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
