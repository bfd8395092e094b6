# Both chains at 200 MHz for the flow (the measured shift rate comes from
# ngspice on the extracted layout, not from this constraint).
current_design shift_chain
set clk_period 5.0
create_clock -name clk_s -period $clk_period [get_ports clk_s]
create_clock -name clk_k -period $clk_period [get_ports clk_k]
set_clock_groups -asynchronous -group clk_s -group clk_k
set_input_delay  [expr {$clk_period * 0.2}] -clock clk_s [get_ports {gate_s si_s}]
set_output_delay [expr {$clk_period * 0.2}] -clock clk_s [get_ports {tap_s so_s}]
set_input_delay  [expr {$clk_period * 0.2}] -clock clk_k [get_ports {rst_n si_k}]
set_output_delay [expr {$clk_period * 0.2}] -clock clk_k [get_ports {tap_k so_k}]
