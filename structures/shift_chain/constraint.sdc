# Both chains at 200 MHz for the flow (the measured shift rate comes from
# ngspice on the extracted layout, not from this constraint).
current_design shift_chain
set clk_period 5.0
create_clock -name clk_s -period $clk_period [get_ports clk_s]
# The SARF chain's flops hang below the clock gate: a clock of their own at
# its GCLK, so that CTS builds their tree there (TritonCTS stops at the gate
# and would leave one sarf_cgret_1 driving all 64 clock pins).
create_generated_clock -name gclk_s -source [get_ports clk_s] -divide_by 1 [get_pins cg/GCLK]
create_clock -name clk_k -period $clk_period [get_ports clk_k]
set_clock_groups -asynchronous -group {clk_s gclk_s} -group clk_k
set_input_delay  [expr {$clk_period * 0.2}] -clock clk_s [get_ports {gate_s si_s}]
set_output_delay [expr {$clk_period * 0.2}] -clock clk_s [get_ports {tap_s so_s}]
set_input_delay  [expr {$clk_period * 0.2}] -clock clk_k [get_ports {rst_n si_k}]
set_output_delay [expr {$clk_period * 0.2}] -clock clk_k [get_ports {tap_k so_k}]
