# the full adders share pins and function, so repair would otherwise swap or
# buffer them; the flag is kept in the database through every later stage
source [file join [file dirname [info script]] structure.tcl]

set description [structure::describe [file join [file dirname [info script]] apsis_adders.v] \
    $::env(LIB_FILES) [file join $::env(OBJECTS_DIR) structure]]
set structural [structure::structural_paths $description]

# global_connect skips dont_touch instances, so their supply pins are joined first
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

foreach adder $structural {
    set cells [get_cells -quiet $adder.*]
    set nets [get_nets -quiet $adder.*]
    if {[llength $cells] == 0} {
        error "dont_touch: no cell of $adder in the netlist"
    }
    set_dont_touch $cells
    set_dont_touch $nets
    puts "dont_touch: $adder [llength $cells] cells [llength $nets] nets"
}
