current_design apsis_adders

set clk_name core_clock
set clk_port_name clk
set clk_period 3.1
set clk_io_pct 0.2

# high for 1.2 ns, the precharge phase of the Manchester sections
create_clock -name $clk_name -period $clk_period -waveform {0 1.2} [get_ports $clk_port_name]

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
