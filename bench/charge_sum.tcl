#!/usr/bin/env tclsh
# usage: tclsh bench/charge_sum.tcl NAME CORNER
# The charge that the forward ripple step of bench/chain_NAME.sp draws from
# VDD, worked from the Liberty in fC: every net that rises, at the Liberty
# capacitance of its pins, the bench's wiring and loads, times VDD, plus the
# internal energy of every arc that fires, over VDD.

source [file join [file dirname [file normalize [info script]]] chain.tcl]
source [file join $chain::root char characterise.tcl]
source [file join $chain::root char verilog.tcl]

namespace eval charge {
    # one input slew for every arc, and the stimulus ramp's for the drivers
    variable slew_ns 0.05
}

proc charge::fail {message} {
    error "charge_sum: $message"
}

# the cells of both Liberty files as name -> group
proc charge::read_cells {corner} {
    set c [char::corner $corner]
    set cells [dict create]
    foreach path [list [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib [dict get $c kit].lib] \
            [file join $chain::root liberty [dict get $c library].lib]] {
        if {![file exists $path]} {
            fail "$path is missing"
        }
        foreach cell [verilog::children [verilog::read_liberty $path] cell] {
            dict set cells [lindex $cell 1] $cell
        }
    }
    return $cells
}

# port order of a cell from its .subckt line, the library's or the kit's
proc charge::ports {cell} {
    if {[string match apsis_* $cell]} {
        set path [file join $chain::root cdl $cell.cdl]
    } else {
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    }
    set text [char::read_file $path "charge_sum: schematic"]
    if {![regexp -line -nocase "^\\.subckt $cell (.*)\$" $text -> ports]} {
        fail "$path has no .subckt $cell"
    }
    return [string trim $ports]
}

# instances as {name cell pin->net}: the drivers and the chain
proc charge::instances {name} {
    set lines [chain::driver_lines]
    lappend lines {*}[chain::cells $name]
    set result {}
    foreach line $lines {
        set words [split $line]
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        set ports [ports $cell]
        if {[llength $ports] != [llength $nets]} {
            fail "$line has [llength $nets] nets for the [llength $ports] ports of $cell"
        }
        set pins [dict create]
        foreach port $ports net $nets {
            if {$port ni {VDD VSS}} {
                dict set pins $port $net
            }
        }
        lappend result [list [lindex $words 0] $cell $pins]
    }
    return $result
}

proc charge::pin_group {cells cell pin} {
    set group [verilog::child [dict get $cells $cell] pin $pin]
    if {$group eq ""} {
        fail "$cell has no pin $pin in the Liberty"
    }
    return $group
}

proc charge::get {values key} {
    return [expr {[dict exists $values $key] ? [dict get $values $key] : 0.0}]
}

# a quoted attribute, with Liberty's * for AND as char::evaluate reads it
proc charge::number {value} {
    return [string map {* &} [string trim $value \"]]
}

# bilinear lookup of a Liberty table, held to its edges
proc charge::lookup {table slew load} {
    set index_1 [split [string map {" " ""} [join [verilog::attribute $table index_1] ,]] ,]
    set index_2 [split [string map {" " ""} [join [verilog::attribute $table index_2] ,]] ,]
    set rows [lmap row [verilog::attribute $table values] {split [string map {" " ""} $row] ,}]
    if {[llength $rows] != [llength $index_1]} {
        fail "a table has [llength $rows] rows for [llength $index_1] slews"
    }
    set position {}
    foreach value [list $slew $load] index [list $index_1 $index_2] {
        set low 0
        while {$low < [llength $index] - 2 && [lindex $index [expr {$low + 1}]] < $value} {
            incr low
        }
        set x0 [lindex $index $low]
        set x1 [lindex $index [expr {$low + 1}]]
        set fraction [expr {min(1.0, max(0.0, ($value - $x0) / ($x1 - $x0)))}]
        lappend position $low $fraction
    }
    lassign $position i x j y
    set v00 [lindex $rows $i $j]
    set v10 [lindex $rows [expr {$i + 1}] $j]
    set v01 [lindex $rows $i [expr {$j + 1}]]
    set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $x) * (1 - $y) * $v00 + $x * (1 - $y) * $v10 + (1 - $x) * $y * $v01 + $x * $y * $v11}]
}

# internal energy in pJ of an output edge from one pin, by the group whose
# when the other pins meet
proc charge::energy {cells cell output pin rising state slew load} {
    foreach group [verilog::children [pin_group $cells $cell $output] internal_power] {
        if {[number [verilog::attribute $group related_pin]] ne $pin} continue
        set when [number [verilog::attribute $group when]]
        if {$when ne "" && ![char::evaluate $when $state]} continue
        set table [verilog::children $group [expr {$rising ? "rise_power" : "fall_power"}]]
        if {[llength $table] != 1} {
            fail "$cell $pin to $output has no single [expr {$rising ? "rise" : "fall"}]_power table"
        }
        return [lookup [lindex $table 0] $slew $load]
    }
    fail "$cell has no internal power from $pin to $output for [dict remove $state $output]"
}

# net values of a state, and every output edge on the way there from the
# previous one, in unit-delay order: {instance output pin rising}
proc charge::simulate {instances cells before after {settle 0}} {
    set values [dict merge $before]
    set events {}
    if {$settle} {
        set changed [dict keys $values]
    } else {
        set changed [dict keys [dict filter $after script {net level} {expr {[dict get $values $net] != $level}}]]
    }
    set values [dict merge $values $after]
    for {set round 0} {[llength $changed] > 0} {incr round} {
        if {$round > 100} {
            fail "the chain does not settle"
        }
        set next {}
        set updates [dict create]
        foreach instance $instances {
            lassign $instance name cell pins
            set inputs [dict keys [dict filter $pins script {pin net} {
                expr {[number [verilog::attribute [pin_group $cells $cell $pin] direction]] eq "input"}
            }]]
            set moved [lmap pin $inputs {expr {[dict get $pins $pin] in $changed ? $pin : [continue]}}]
            if {[llength $moved] == 0} continue
            set state [dict create]
            foreach pin $inputs {
                dict set state $pin [dict get $values [dict get $pins $pin]]
            }
            dict for {pin net} $pins {
                if {$pin in $inputs} continue
                set function [number [verilog::attribute [pin_group $cells $cell $pin] function]]
                set level [char::evaluate $function $state]
                if {$level != [dict get $values $net]} {
                    dict set updates $net $level
                    lappend events [list $name $cell $pin [lindex $moved 0] $level $state]
                }
            }
        }
        set values [dict merge $values $updates]
        set changed [dict keys $updates]
    }
    return [list $values $events]
}

# the drivers' inputs in a state of the pattern, each the complement of its input
proc charge::inputs {state} {
    set values [dict create in_ci [expr {![dict get $state ci]}]]
    for {set bit 0} {$bit < $chain::width} {incr bit} {
        foreach key {a b} {
            dict set values in_$key$bit [expr {![string index [dict get $state $key] end-$bit]}]
        }
    }
    return $values
}

proc charge::sum {name corner} {
    variable slew_ns
    set carry_wiring [expr {$chain::carry_wiring_ff * 1e-3}]
    set output_load [expr {$chain::output_load_ff * 1e-3}]
    set vdd [dict get [char::corner $corner] vdd]
    set cells [read_cells $corner]
    set instances [instances $name]

    # capacitance of every net: input pins, wiring and loads
    set capacitance [dict create]
    foreach instance $instances {
        lassign $instance instance_name cell pins
        dict for {pin net} $pins {
            set group [pin_group $cells $cell $pin]
            if {[number [verilog::attribute $group direction]] ne "input"} continue
            set value [verilog::attribute $group rise_capacitance [verilog::attribute $group capacitance]]
            if {![string is double -strict $value]} {
                fail "$cell pin $pin has no capacitance"
            }
            dict set capacitance $net [expr {[get $capacitance $net] + $value}]
        }
    }
    for {set bit 1} {$bit < $chain::width} {incr bit} {
        dict set capacitance c$bit [expr {[get $capacitance c$bit] + $carry_wiring}]
    }
    set outputs {co}
    for {set bit 0} {$bit < $chain::width} {incr bit} {
        lappend outputs s$bit
    }
    foreach net $outputs {
        dict set capacitance $net [expr {[get $capacitance $net] + $output_load}]
    }

    # the settled state before the step, then the step
    set states [chain::states]
    set ripple [lindex [chain::ripple_steps] 0]
    set start [dict create]
    foreach instance $instances {
        dict for {pin net} [lindex $instance 2] {
            dict set start $net 0
        }
    }
    lassign [simulate $instances $cells $start [inputs [lindex $states [expr {$ripple - 1}]]] 1] before
    lassign [simulate $instances $cells $before [inputs [lindex $states $ripple]]] after events

    set charge 0.0
    dict for {net level} $after {
        if {$level && ![dict get $before $net] && ![string match in_* $net]} {
            set charge [expr {$charge + [get $capacitance $net] * $vdd}]
        }
    }
    set energy 0.0
    foreach event $events {
        lassign $event instance_name cell output pin rising state
        set net [dict get [lindex [lsearch -inline -index 0 $instances $instance_name] 2] $output]
        set energy [expr {$energy + [energy $cells $cell $output $pin $rising $state $slew_ns [get $capacitance $net]]}]
    }
    return [expr {1e3 * ($charge + $energy / $vdd)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign $argv name corner
        puts [format "q_ripple_sum_fc = %.3f" [charge::sum $name $corner]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
