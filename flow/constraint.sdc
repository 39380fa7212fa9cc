current_design pima_ctrl

set clk_period 10000
set io_delay [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [get_ports {done trim[*] cmp_en half_en sw_* bias_on}]

# The strobe is a gated copy of the clock for the comparator, glitch-free by
# its logic, so it takes no output delay. The bench checks that the code holds
# for 2.4 us before each of its falling edges.

# 5% on every cell and wire delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
