# the full adders share pins and function, so repair would otherwise swap or
# buffer them; the flag is kept in the database through every later stage
source [file join [file dirname [info script]] netlist_check.tcl]

set source_modules [netcheck::modules [netcheck::read_text [file join [file dirname [info script]] apsis_adders.v]]]
set structural {}
foreach adder [lindex [netcheck::adders $source_modules] 1] {
    lassign $adder type path is_structural
    if {$is_structural} {
        lappend structural $path
    }
}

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
