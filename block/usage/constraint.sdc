current_design carry_save_adder

set clk_name core_clock
set clk_port_name clk
set clk_period 0.5
set clk_io_pct 0.2

# short enough that every path from an operand register through its adder
# to a port fails setup, so that repair_timing acts on the adder cells
create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]

# the ports load each adder output as a short net and a gate would, and at
# that load apsis_famir_1 is faster than apsis_fa28_1
set_load 0.02 [all_outputs]
