#!/usr/bin/env tclsh
# usage: tclsh bench/mcc_setup_post.tcl [LOG]
# LOG defaults to run.log in $SIGNOFF_DIR; SIGNOFF_CORNER and SIGNOFF_VDD
# name the corner that signoff ran

source [file join [file dirname [file normalize [info script]]] mcc_setup.tcl]

# ngspice's name = value lines, by lower-case name; the last one counts
proc mcc_setup::measurements {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            dict set result [string tolower $name] $value
        }
    }
    return $result
}

proc mcc_setup::measured {measurements name} {
    if {![dict exists $measurements $name]} {
        fail "the run printed no $name"
    }
    set value [dict get $measurements $name]
    if {![string is double -strict $value]} {
        fail "the run printed $name = '$value', not a number"
    }
    return $value
}

proc mcc_setup::same {a b} {
    expr {abs($a - $b) <= 1e-6 + 1e-5 * abs($b)}
}

# every constraint at both ends: {misses rows}, each row {name setup early
# early_output late late_output miss}, levels as shares of the supply
proc mcc_setup::judge {measurements corner vdd constraints} {
    variable ends
    variable glitch
    variable shift
    if {![dict exists $char::corners $corner]} {
        fail "corner '$corner' is not one of the Liberty's ([join [dict keys $char::corners] {, }])"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "the supply '$vdd' is not a voltage"
    }
    set nominal [dict get $char::corners $corner vdd]
    if {![same $vdd $nominal]} {
        fail "corner $corner runs at $vdd V, and its Liberty is for $nominal V"
    }
    set chosen [measured $measurements liberty_vdd]
    if {![same $chosen $nominal]} {
        fail "the deck took the constraints of the Liberty for [number $chosen] V at corner $corner ($nominal V)"
    }

    set misses 0
    set rows {}
    foreach constraint $constraints {
        set name [dict get $constraint name]
        set pin [string tolower [dict get $constraint pin]]
        set setup [measured $measurements setup_${pin}_ns]
        set shifted [measured $measurements late_${pin}_ns]
        if {![same $shifted [late $setup]]} {
            fail "$name: the deck's late end is at [number $shifted] ns, and [number $setup] ns moved [expr {round(100 * $shift)}]% of its magnitude later is [number [late $setup]] ns"
        }
        set row [dict create name $name setup $setup]
        foreach end $ends {
            set peak -1
            set worst ""
            foreach output [dict get $constraint watched] {
                set level [expr {[measured $measurements [peak_name $constraint $end $output]] / $vdd}]
                if {$level > $peak} {
                    set peak $level
                    set worst $output
                }
            }
            dict set row $end $peak
            dict set row ${end}_output $worst
        }
        set miss [expr {[dict get $row early] >= $glitch || [dict get $row late] < $glitch}]
        dict set row miss $miss
        incr misses $miss
        lappend rows $row
    }
    return [list $misses $rows]
}

proc mcc_setup::report {misses rows} {
    variable glitch
    variable shift
    set lines [list "misses = $misses"]
    foreach row $rows {
        set pin [string tolower [string map {_setup ""} [dict get $row name]]]
        lappend lines "${pin}_setup_ns = [number [dict get $row setup]]" \
            [format "%s_early_pct = %.3f" $pin [expr {100 * [dict get $row early]}]] \
            [format "%s_late_pct = %.3f" $pin [expr {100 * [dict get $row late]}]]
    }
    set limit [expr {100 * $glitch}]
    foreach row $rows {
        set name [dict get $row name]
        if {[dict get $row early] >= $glitch} {
            lappend lines [format "miss: %s at its constraint, %s reaches %.3f%% of the supply" \
                $name [dict get $row early_output] [expr {100 * [dict get $row early]}]]
        }
        if {[dict get $row late] < $glitch} {
            lappend lines [format "miss: %s %d%% of its constraint later, every watched CO stays below %g%% of the supply (%s at %.3f%%)" \
                $name [expr {round(100 * $shift)}] $limit [dict get $row late_output] [expr {100 * [dict get $row late]}]]
        }
    }
    return [join $lines \n]
}

proc mcc_setup::post {argv} {
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    if {[catch {char::bench_log $argv "tclsh bench/mcc_setup_post.tcl \[LOG\]"} log]} {
        fail $log
    }
    set text [char::read_file $log "mcc_setup: run log"]
    set constraints [constraints [char::read_cells]]
    lassign [judge [measurements $text] $env(SIGNOFF_CORNER) $env(SIGNOFF_VDD) $constraints] misses rows
    puts [report $misses $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mcc_setup::post $argv} message]} {
        puts stderr $message
        exit 1
    }
}
