# the flow's repair would otherwise swap each apsis cell for a rival topology
# of the same pins and function

# global_connect skips dont_touch instances, so their supply pins are joined first
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set cells [get_cells -filter "ref_name =~ apsis_*" *]
if {[llength $cells] == 0} {
    error "dont_touch: no apsis cell in the netlist"
}
set_dont_touch $cells
puts "dont_touch: [llength $cells] apsis cells"
