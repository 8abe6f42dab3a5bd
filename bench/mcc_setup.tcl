#!/usr/bin/env tclsh
# usage: tclsh bench/mcc_setup.tcl LIBERTY_FOLDER DECK

source [file join [file dirname [file dirname [file normalize [info script]]]] char verilog.tcl]

namespace eval mcc_setup {
    variable cell apsis_mcc4_1
    variable related CLK

    # the middle point of the constraint grid, on both pins (ns, 20% to 80%)
    variable slew 0.3294

    # CLK falls through its 50% point at the end of the block's precharge
    # phase, and evaluation is watched for the block's low phase (ns)
    variable clock_ns 1.2
    variable evaluation_ns 1.8

    # the late end moves the edge by this share of the constraint's magnitude
    variable shift 0.3

    # a CO that must stay low has glitched at this share of the supply
    variable glitch 0.1

    # largest time step. The early end lies on the constraint, where a CO's
    # peak moves about 2% of the supply for 0.1 ps of setup, and a 5 ps step
    # put the boundaries up to 0.2 ps early against a 1 ps step.
    variable step_ps 2
    variable ends {early late}
}

proc mcc_setup::fail {message} {
    error "mcc_setup: $message"
}

# the setup of the late end: its falling edge 30% of the magnitude later
proc mcc_setup::late {setup} {
    variable shift
    if {![string is double -strict $setup]} {
        fail "the constraint '$setup' is not a number"
    }
    return [expr {$setup - $shift * abs($setup)}]
}

# setup_falling constraints of the section in the order of cells.tcl, each
# {name pin high watched}: the side inputs held high, and the outputs that
# the characteriser's search watches, those whose function is 0 with CLK
# and the pin low
proc mcc_setup::constraints {cells} {
    variable cell
    variable related
    set section [char::cell $cells $cell]
    set result {}
    dict for {name constraint} [dict get $section constraints] {
        if {[dict get $constraint type] ne "setup_falling" || [dict get $constraint related] ne $related} {
            continue
        }
        if {[catch {char::constraint_states $section $name} entries]} {
            fail $entries
        }
        if {[llength $entries] != 1} {
            fail "$name lists [llength $entries] side states, and the bench runs exactly one"
        }
        lassign [lindex $entries 0] state watched
        set high {}
        dict for {side level} $state {
            if {$level} {
                lappend high $side
            }
        }
        lappend result [dict create name $name pin [dict get $constraint pin] high $high watched $watched]
    }
    if {[llength $result] == 0} {
        fail "cells.tcl gives $cell no setup_falling constraint against $related"
    }
    return $result
}

proc mcc_setup::tag {constraint end} {
    return [string tolower [dict get $constraint pin]]_$end
}

proc mcc_setup::peak_name {constraint end output} {
    return peak_[tag $constraint $end]_[string tolower $output]
}

# entries of an index, from the table or else from its template
proc mcc_setup::index {table template name where} {
    set value [verilog::attribute $table $name]
    if {$value eq "" && $template ne ""} {
        set value [verilog::attribute $template $name]
    }
    if {$value eq ""} {
        fail "$where has no $name"
    }
    set entries [split [string map {" " ""} [join $value ,]] ,]
    foreach entry $entries {
        if {![string is double -strict $entry]} {
            fail "$where has $name '[join $value]'"
        }
    }
    return $entries
}

# the constraint of one pin at the middle point of its fall_constraint table
proc mcc_setup::table_value {library cellname pin where} {
    variable related
    variable slew
    set found [verilog::child $library cell $cellname]
    if {$found eq ""} {
        fail "$where has no cell $cellname"
    }
    set pin_group [verilog::child $found pin $pin]
    if {$pin_group eq ""} {
        fail "$where has no pin $pin in $cellname"
    }
    set tables {}
    foreach timing [verilog::children $pin_group timing] {
        if {[verilog::attribute $timing related_pin] eq $related
                && [verilog::attribute $timing timing_type] eq "setup_falling"} {
            lappend tables {*}[verilog::children $timing fall_constraint]
        }
    }
    set where "$where, $cellname pin $pin"
    if {[llength $tables] != 1} {
        fail "$where has [llength $tables] setup_falling fall_constraint tables against $related, not 1"
    }
    set table [lindex $tables 0]
    set template [verilog::child $library lu_table_template [lindex $table 1 0]]
    set rows [verilog::attribute $table values]
    set first [index $table $template index_1 $where]
    set second [index $table $template index_2 $where]
    set i [lsearch -real $first $slew]
    set j [lsearch -real $second $slew]
    if {$i < 0 || $j < 0} {
        fail "$where has no entry at $slew ns on both pins"
    }
    if {[llength $rows] != [llength $first]} {
        fail "$where has [llength $rows] rows of values for [llength $first] index_1 entries"
    }
    foreach text $rows {
        set row [split [string map {" " ""} $text] ,]
        if {[llength $row] != [llength $second]} {
            fail "$where has a row of [llength $row] values for [llength $second] index_2 entries"
        }
        foreach entry $row {
            if {![string is double -strict $entry]} {
                fail "$where holds '$entry' in its fall_constraint table"
            }
        }
    }
    set value [lindex [split [string map {" " ""} [lindex $rows $i]] ,] $j]
    return $value
}

# every corner's Liberty in a folder: {corner {path vdd values}}, values by
# constraint name
proc mcc_setup::read_corners {folder constraints} {
    variable cell
    set result {}
    dict for {corner settings} $char::corners {
        set path [file join $folder [dict get $settings library].lib]
        if {![file exists $path]} {
            fail "corner $corner has no Liberty $path"
        }
        if {[catch {verilog::read_liberty $path} library]} {
            fail "corner $corner: $library"
        }
        set vdd [dict get $settings vdd]
        set nominal [verilog::attribute $library nom_voltage]
        if {![string is double -strict $nominal] || abs($nominal - $vdd) > 1e-6} {
            fail "$path gives nom_voltage '$nominal', and corner $corner runs at $vdd V"
        }
        set values {}
        foreach constraint $constraints {
            dict set values [dict get $constraint name] \
                [table_value $library $cell [dict get $constraint pin] "corner $corner, $path"]
        }
        dict set result $corner [dict create path $path vdd $vdd values $values]
    }
    return $result
}

proc mcc_setup::number {value} {
    return [format %.6g $value]
}

# the pin's falling edge, its 50% point the setup before CLK's
proc mcc_setup::edge_source {name node setup} {
    return "$name $node 0 pwl(0 {vdd} {clock - ($setup)*1e-9 - ramp/2} {vdd} {clock - ($setup)*1e-9 + ramp/2} 0)"
}

# one section: the pin falling at a setup (ns, a number or a parameter), the
# side inputs high, the rest low, and the peak of every watched output
proc mcc_setup::instance_lines {section constraint end setup} {
    variable cell
    variable clock_ns
    variable evaluation_ns
    variable shift
    set tag [tag $constraint $end]
    set pin [dict get $constraint pin]
    set high [dict get $constraint high]
    set watched [dict get $constraint watched]
    set connections {}
    foreach port [concat [dict get $section inputs] [dict get $section outputs] {VDD VSS}] {
        if {$port eq $pin} {
            lappend connections ${tag}_[string tolower $pin]
        } elseif {$port eq "CLK"} {
            lappend connections clk
        } elseif {$port in [dict get $section outputs]} {
            lappend connections ${tag}_[string tolower $port]
        } elseif {$port eq "VDD" || $port in $high} {
            lappend connections vdd
        } else {
            lappend connections 0
        }
    }

    set held [expr {[llength $high] ? " with [join $high { }] high" : ""}]
    switch -- $end {
        early { set when "at its constraint" }
        late { set when "[expr {round(100 * $shift)}]% of its constraint later" }
        default { set when "at a setup of $setup ns" }
    }
    set lines [list "* $pin falls $when$held, and [join $watched { }] must stay low" \
        [edge_source V$tag ${tag}_[string tolower $pin] $setup] \
        "X$tag [join $connections] $cell"]
    set from [number $clock_ns]
    set to [number [expr {$clock_ns + $evaluation_ns}]]
    foreach output $watched {
        lappend lines ".meas tran [peak_name $constraint $end $output] max v(${tag}_[string tolower $output]) from=${from}n to=${to}n"
    }
    return $lines
}

# stimulus common to every section: the supply and CLK
proc mcc_setup::clock_lines {} {
    variable slew
    variable clock_ns
    return [list "* straight ramps of $slew ns from 20% to 80%, and no load beyond the cell's own pins" \
        ".param clock = [number $clock_ns]n" ".param ramp = [number [expr {$slew / 0.6}]]n" \
        "Vdd vdd 0 {vdd}" "Vclk clk 0 pwl(0 {vdd} {clock - ramp/2} {vdd} {clock + ramp/2} 0)"]
}

proc mcc_setup::run_lines {} {
    variable clock_ns
    variable evaluation_ns
    variable step_ps
    return [list ".tran 1p [number [expr {$clock_ns + $evaluation_ns}]]n 0 ${step_ps}p"]
}

# the edge of every end must lie inside the run: the early one after the
# start, the late one before evaluation ends
proc mcc_setup::check_edges {corners constraints} {
    variable slew
    variable clock_ns
    variable evaluation_ns
    set half [expr {$slew / 0.6 / 2}]
    dict for {corner found} $corners {
        foreach constraint $constraints {
            set name [dict get $constraint name]
            set setup [dict get $found values $name]
            set start [expr {$clock_ns - $setup - $half}]
            set end [expr {$clock_ns - [late $setup] + $half}]
            if {$start <= 0} {
                fail "corner $corner: $name of $setup ns starts its edge at [number $start] ns, before the run"
            }
            if {$end >= $clock_ns + $evaluation_ns} {
                fail "corner $corner: $name of $setup ns ends its late edge at [number $end] ns, after evaluation"
            }
        }
    }
}

proc mcc_setup::relative {path} {
    set path [file normalize $path]
    set prefix $char::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc mcc_setup::deck {folder} {
    variable cell
    variable slew
    variable shift
    variable glitch
    variable ends
    set cells [char::read_cells]
    set section [char::cell $cells $cell]
    set constraints [constraints $cells]
    set corners [read_corners $folder $constraints]
    check_edges $corners $constraints

    set paths [lmap corner [dict keys $corners] {relative [dict get $corners $corner path]}]
    set lines [list "mcc_setup, generated by bench/mcc_setup.tcl from [join $paths { and }]" \
        "* the setup_falling constraints of $cell at $slew ns on both pins: every input" \
        "* falls at its constraint and [expr {round(100 * $shift)}]% of the constraint's magnitude later," \
        "* and each CO that must stay low is watched for [expr {round(100 * $glitch)}]% of the supply" ""]

    # corner choice
    lappend lines "* signoff gives a corner only its supply (.param vdd), so each corner's" \
        "* constraints are chosen by the nominal voltage of its Liberty. A supply that" \
        "* matches none gives liberty_vdd = 0, and the post script fails the run."
    set choice 0
    foreach corner [lreverse [dict keys $corners]] {
        set choice "corner_$corner ? [number [dict get $corners $corner vdd]] : $choice"
    }
    foreach corner [dict keys $corners] {
        lappend lines ".param corner_$corner = {abs(vdd - [number [dict get $corners $corner vdd]]) < 1e-6}"
    }
    lappend lines ".meas tran liberty_vdd param='$choice'" ""

    lappend lines "* constraints (ns), and the late end of each"
    foreach constraint $constraints {
        set name [dict get $constraint name]
        set pin [string tolower [dict get $constraint pin]]
        foreach prefix {setup late} {
            set choice 0
            foreach corner [lreverse [dict keys $corners]] {
                set value [dict get $corners $corner values $name]
                if {$prefix eq "late"} {
                    set value [late $value]
                }
                set choice "corner_$corner ? [number $value] : $choice"
            }
            lappend lines ".param ${prefix}_$pin = {$choice}"
        }
    }
    foreach constraint $constraints {
        set pin [string tolower [dict get $constraint pin]]
        lappend lines ".meas tran setup_${pin}_ns param='setup_$pin'" ".meas tran late_${pin}_ns param='late_$pin'"
    }
    lappend lines "" {*}[clock_lines]

    foreach constraint $constraints {
        set pin [string tolower [dict get $constraint pin]]
        foreach end $ends prefix {setup late} {
            lappend lines "" {*}[instance_lines $section $constraint $end ${prefix}_$pin]
        }
    }
    lappend lines "" {*}[run_lines] ".end"
    return [join $lines \n]\n
}

proc mcc_setup::main {argv} {
    if {[llength $argv] != 2} {
        fail "usage: tclsh bench/mcc_setup.tcl LIBERTY_FOLDER DECK"
    }
    lassign $argv folder path
    set text [deck $folder]
    char::write_file $path $text
    puts "mcc_setup: wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mcc_setup::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
