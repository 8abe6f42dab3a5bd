#!/usr/bin/env tclsh
# usage: tclsh model/elmore.tcl
#
# Elmore delay of a discharging RC chain, Eq. 7.7 of Digital Integrated
# Circuits (Section 7.3.2): node 1 sits next to the discharging source, and
# R_i joins node i to node i-1.

namespace eval elmore {
    variable ln2 0.69

    # Example 7.4: six nodes, the minimum device of 20 kOhm and 20 fF at the
    # output, and the gains that the text states for its two factors
    variable example {
        nodes 6
        ohm 20e3
        farad 20e-15
        stated {1.2 20 1.5 40}
    }
}

proc elmore::number {value what} {
    if {![string is double -strict $value]} {
        error "elmore: $what is \"$value\", not a number"
    }
    return $value
}

# sum over i of C_i times the resistance from node i to the source
proc elmore::sum {resistances capacitances} {
    set count [llength $resistances]
    if {$count == 0} {
        error "elmore: the chain has no node"
    }
    if {[llength $capacitances] != $count} {
        set node [expr {min($count, [llength $capacitances]) + 1}]
        error "elmore: node $node has [expr {$count > [llength $capacitances] ? "an R and no C" : "a C and no R"}] ([llength $resistances] R, [llength $capacitances] C)"
    }
    set path 0.0
    set total 0.0
    set node 0
    foreach r $resistances c $capacitances {
        incr node
        if {$c eq ""} {
            error "elmore: node $node has no C"
        }
        if {$r eq ""} {
            error "elmore: node $node has no R"
        }
        number $r "R of node $node"
        number $c "C of node $node"
        if {$r < 0} {
            error "elmore: node $node has a negative R ($r)"
        }
        if {$c < 0} {
            error "elmore: node $node has a negative C ($c)"
        }
        set path [expr {$path + $r}]
        set total [expr {$total + $c * $path}]
    }
    return $total
}

proc elmore::delay {resistances capacitances} {
    variable ln2
    return [expr {$ln2 * [sum $resistances $capacitances]}]
}

# progressive sizing from a minimum device at the output: C_i = k C_i+1 and
# R_i = R_i+1 / k, returned in units of the minimum device's R and C
proc elmore::progressive {nodes k} {
    number $k "k"
    if {$k <= 0} {
        error "elmore: k is $k, which must be above 0"
    }
    if {![string is integer -strict $nodes] || $nodes < 1} {
        error "elmore: the chain needs at least one node, not \"$nodes\""
    }
    set resistances {}
    set capacitances {}
    for {set node 1} {$node <= $nodes} {incr node} {
        set scale [expr {pow($k, $nodes - $node)}]
        lappend resistances [expr {1.0 / $scale}]
        lappend capacitances $scale
    }
    return [list $resistances $capacitances]
}

# chain area in minimum devices, one device a node
proc elmore::area {nodes k} {
    set total 0.0
    foreach c [lindex [progressive $nodes $k] 1] {
        set total [expr {$total + $c}]
    }
    return $total
}

proc elmore::rc {nodes k} {
    lassign [progressive $nodes $k] resistances capacitances
    return [sum $resistances $capacitances]
}

# the table of Example 7.4, rows of case, sum in RC, gain over equal sizing,
# gain stated in the text, area and the area over equal sizing
proc elmore::example_rows {} {
    variable example
    set nodes [dict get $example nodes]
    set equal [rc $nodes 1.0]
    set equal_area [area $nodes 1.0]
    set rows [list [list "equal sizing" $equal "" "" $equal_area 1.0]]
    foreach {k stated} [dict get $example stated] {
        set sum [rc $nodes $k]
        set size [area $nodes $k]
        lappend rows [list "k = $k" $sum [expr {100.0 * (1.0 - $sum / $equal)}] $stated \
            $size [expr {$size / $equal_area}]]
    }
    return $rows
}

proc elmore::table {} {
    variable example
    variable ln2
    set rc [expr {[dict get $example ohm] * [dict get $example farad]}]
    set lines {}
    lappend lines "Example 7.4 (Digital Integrated Circuits, Section 7.3.2), [dict get $example nodes] nodes,\
        R = [format %g [expr {[dict get $example ohm] / 1e3}]] kOhm and\
        C = [format %g [expr {[dict get $example farad] / 1e-15}]] fF at the output"
    lappend lines [format "%-14s %9s %8s %12s %9s %7s %9s" case "sum (RC)" gain "text's gain" area ratio "t_p (ns)"]
    foreach row [example_rows] {
        lassign $row name sum gain stated size ratio
        lappend lines [format "%-14s %9.2f %8s %12s %9.2f %7s %9.2f" $name $sum \
            [expr {$gain eq "" ? "" : [format %.1f%% $gain]}] \
            [expr {$stated eq "" ? "" : "$stated%"}] $size [format %.2f $ratio] \
            [expr {$ln2 * $sum * $rc * 1e9}]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [elmore::table]
}
