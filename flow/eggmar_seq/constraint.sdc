# ==============================================================================
# constraint.sdc   Sequencer at the 20 kHz chopper clock
# ==============================================================================

current_design eggmar_seq

# Clock
# The platform reads the period for ABC from the line "set clk_period".
set clk_period 50000
create_clock -name clk -period $clk_period [get_ports clk]

# Ports
set port_delay [expr {0.1 * $clk_period}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay  $port_delay -clock clk [get_ports {rst_n start}]
set_output_delay $port_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Derates
# The flow repairs under the same 5% derates that sign-off applies.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
