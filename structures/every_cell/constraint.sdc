# 100 MHz: the block is a carrier for every cell, not a speed test; the slow
# corner must close too.
current_design every_cell
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * 0.2}] -clock clk [get_ports {rst_n si}]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [get_ports so]
