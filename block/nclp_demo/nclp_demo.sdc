# ------------------------------------------------------------------
# nclp_demo.sdc    Clock and handshake constraints of nclp_demo
# ------------------------------------------------------------------

current_design nclp_demo

set clk_period 5.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ports
set_input_delay  [expr 0.2 * $clk_period] -clock clk [get_ports rst_n]
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports {count* issued* adds* add_errors*}]
set_load 0.01 [get_ports {count* issued* adds* add_errors*}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The handshake has no clock, so every TH22 acknowledge arc is disabled and the paths into the first synchroniser flops are false.
set_disable_timing -from B -to Y [get_lib_cells */nclp_th22_1]
set_false_path -to [get_pins {ack_sync1/D rin_sync1/D}]

# The NOR that inverts each inner acknowledge closes the same loop as the
# TH22's B input. OpenSTA levelizes without the SDC and cuts each loop where
# its search first closes it: where the search reaches hold before req, the
# cut falls on the NOR's A input. That arc carries only the acknowledge, so it
# is disabled too.
set_disable_timing -from A -to Y [get_cells {stage*.inner.ack_nor}]

# The adder's completion is synchronised in the same way. Its paths from the
# source flops through the leaves to the sink flops stay timed.
set_false_path -to [get_pins done_sync1/D]
