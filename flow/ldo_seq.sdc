current_design ldo_seq

# CLOCK
set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# INPUTS AND OUTPUTS
# EN and RST_N may change at any time and reach only synchroniser flip-flops. The input delay
# stands for a core register on CLK, their usual source.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {EN RST_N}]
set_input_transition 0.5 [get_ports {EN RST_N}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
