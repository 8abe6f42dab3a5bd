# stage delays of A0 rising to CO through both cells, at a fixed input slew
# and lumped loads, printed as the stage lines of block/ripple_sta.tcl
read_liberty $::env(RIPPLE_LIBERTY)
read_verilog $::env(RIPPLE_CASE)
link_design two_cells
set_input_transition 0.0966 [get_ports a0]
set_load 0.04 [get_nets c1]
set_load 0.03 [get_ports co]
set points [get_property [lindex [find_timing_paths -rise_from [get_ports a0] -rise_to [get_ports co] -unconstrained] 0] points]
set arrivals {}
foreach point $points {
    lappend arrivals [get_full_name [get_property $point pin]] [get_property $point arrival]
}
foreach {input input_time output output_time} [lrange $arrivals 2 end-2] {
    puts [list stage case forward [lindex [split $input /] 0] apsis_famir_1 [lindex [split $input /] 1] \
        [lindex [split $output /] 1] [expr {$output_time - $input_time}]]
}
