#!/usr/bin/env tclsh
# usage: tclsh char/step_study.tcl CELL GROUP [RUN_FOLDER]
#
# cost of one two-edge transient at the smallest, middle and largest grid
# points, and the error of each step setting against a ten times finer step
# at the four corners of the grid and at the slowest slew into every load,
# at tt and ss; for a setup constraint, the whole search at its time step
# against a ten times finer one

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
lassign $argv cellname groupname folder
if {$groupname eq ""} {
    puts stderr "usage: step_study.tcl CELL GROUP \[RUN_FOLDER\]"
    exit 1
}
if {$folder eq ""} {
    set folder [file join $char::root build step_study]
}
set cell [char::cell [char::read_cells] $cellname]
char::settle $cell
set netlist [file join $char::root build extracted $cellname.spice]

# a setup constraint: its searches at the time step against a ten times finer one
if {[dict exists $cell constraints $groupname]} {
    foreach corner {tt ss} {
        set check [char::constraint_step_check $cellname $cell $corner $groupname $netlist [file join $folder $corner]]
        puts [format "constraint %s %s: %.3f s at %g ns, largest difference %.2f ps (%s)" $corner $groupname \
            [dict get $check seconds] $char::constraint_time_step [expr {[dict get $check worst] * 1e3}] [dict get $check where]]
    }
    exit 0
}
set diagonal $char::search_points

# candidate settings, coarsest first: steps per window, steps per edge
set settings {{25 3} {50 5} {75 8} {100 10} {200 20}}

foreach corner {tt ss} {
    # each diagonal point five times over, the median reported
    set repeated {}
    for {set n 0} {$n < 5} {incr n} {
        lappend repeated {*}$diagonal
    }
    set deck [char::points_deck $cellname $cell $corner $groupname $netlist $repeated 1 1]
    set output [char::run_spice [file join $folder $corner cost] $deck]
    set times [dict get [char::parse_points $output "$cellname $corner $groupname"] times]
    if {[llength $times] != [llength $repeated]} {
        error "cost run printed [llength $times] analysis times for [llength $repeated] transients"
    }
    set previous 0.0
    set costs {}
    foreach point $repeated seconds $times {
        dict lappend costs $point [expr {$seconds - $previous}]
        set previous $seconds
    }
    foreach point $diagonal {
        set sorted [lsort -real [dict get $costs $point]]
        puts [format "cost %s %-5s median %.3f s, least %.3f s, greatest %.3f s" $corner $point \
            [lindex $sorted 2] [lindex $sorted 0] [lindex $sorted end]]
    }

    foreach setting $settings {
        lassign $setting char::steps_per_window char::steps_per_edge
        set check [char::step_check $cellname $cell $corner $groupname $netlist \
            [file join $folder $corner [join $setting _]]]
        puts [format "steps %s %3d per window, %2d per edge: %.3f s for %d points, worst %.2f of the bound (%s)" \
            $corner {*}$setting [dict get $check seconds] [llength [char::step_points]] [dict get $check worst] \
            [dict get $check where]]
    }
}
