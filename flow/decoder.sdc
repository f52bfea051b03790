current_design decoder

create_clock -name clk -period 2.0 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clk is the macro's clk_out, and code is launched by its capture flip-flops on the same edge. The
# delays and 20-80 % edges are the extracted macro's at the decoder's pins (the slowest over ss at
# 125 C and -40 C for -max, ff at -40 C for -min).
set_input_transition -max $::env(CLK_SLEW_MAX_NS) [get_ports clk]
set_input_transition -min $::env(CLK_SLEW_MIN_NS) [get_ports clk]
set_input_delay -clock clk -max $::env(CODE_DELAY_MAX_NS) [get_ports code*]
set_input_delay -clock clk -min $::env(CODE_DELAY_MIN_NS) [get_ports code*]
set_input_transition -max $::env(CODE_SLEW_MAX_NS) [get_ports code*]
set_input_transition -min $::env(CODE_SLEW_MIN_NS) [get_ports code*]

# rst_n comes from a host register on clk_out. The maximum allows for a slow flip-flop's
# clock-to-output and some wire, and the minimum gives no credit for either.
set_input_delay -clock clk -max 0.8 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_input_transition 0.1 [get_ports rst_n]

# host register on clk_out
set_output_delay -clock clk -max 0.4 [get_ports {phase* bubble}]
set_output_delay -clock clk -min 0.0 [get_ports {phase* bubble}]
set_load 0.010 [get_ports {phase* bubble}]
