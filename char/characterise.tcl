#!/usr/bin/env tclsh
# usage: tclsh char/characterise.tcl list CELL...
#        tclsh char/characterise.tcl run CORNER/CELL/GROUP
#        tclsh char/characterise.tcl count CORNER...
#        tclsh char/characterise.tcl probe CORNER CELL GROUP SLEW_NS LOAD_PF

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the kit's index values, end points kept; 0.004 and 0.01 pF are not the
    # kit's, and are added because every carry net of the block lies between
    # 0.001 and 0.0234 pF, where a drive-1 cell's delay bends (doc/characterisation.rst)
    variable slews {0.0186 0.0966 0.3294 1.263 2.5074}
    variable loads {0.001 0.004 0.01 0.0234 0.0648 0.18 0.3}

    # the library's Liberty, and the kit's of the same corner beside it
    variable corners {
        tt {section mos_tt temp 25 vdd 1.2 library apsis_carry_typ_1p20V_25C kit sg13g2_stdcell_typ_1p20V_25C}
        ss {section mos_ss temp 125 vdd 1.08 library apsis_carry_slow_1p08V_125C kit sg13g2_stdcell_slow_1p08V_125C}
    }

    # window per edge: the input ramp, a margin and the load times a
    # resistance (kOhm, so ns per pF), long enough for a drive-1 output to
    # settle within 2%
    variable margin_ns {tt 0.5 ss 0.8}
    variable default_margin_ns $margin_ns
    variable settle_kohm {tt 25 ss 40}
    variable default_settle_kohm $settle_kohm
    variable first_edge_ns 0.02

    # largest time step: the window over steps_per_window. A point whose
    # shorter output edge (20% to 80%) spans fewer than steps_per_edge such
    # steps runs again at that edge over steps_per_edge; both set from the
    # step study in doc/characterisation.rst
    variable steps_per_window 100
    variable steps_per_edge 10

    # a dynamic cell: a data edge follows the fall of the precharge clock
    # by a fast ramp and the cell's margin, so that the side state has
    # evaluated and the node under test is still freshly precharged
    variable clock_slew 0.0186

    # leakage of a dynamic cell: read as the mean over the last part of a
    # precharge and of the evaluation that follows. The evaluation runs past
    # the 1.8 ns that the constraints take, because CLK's fall lifts the
    # precharged nodes over the supply through the precharge devices'
    # overlap, and the keepers take about 1.5 ns at ss to return that charge.
    variable precharge_ns 1.2
    variable evaluation_ns 1.8
    variable leakage_evaluation_ns 4.0
    variable leakage_read_ns 0.5

    # setup_falling constraints: the grid (constrained pin's slew by the
    # clock's slew), the search's first step and resolution (ns), its
    # transients per grid point at most, and the largest setup it tries
    variable constraint_slews {0.0186 0.3294 2.5074}
    variable constraint_first_step 0.01
    variable constraint_resolution 0.001
    variable constraint_steps 30
    variable constraint_limit 3.0
    variable constraint_time_step 0.01
    # the table takes the least passing setup plus this margin (ns), because
    # a finer time step moved the boundary by up to 0.6 ps in the step
    # study, and a check at the constraint must still pass there
    variable constraint_margin 0.001
    variable glitch_level 0.1

    # search points: smallest, middle and largest
    variable search_points [list {0 0} [list [expr {[llength $slews] / 2}] [expr {[llength $loads] / 2}]] \
        [list [expr {[llength $slews] - 1}] [expr {[llength $loads] - 1}]]]
}

# the points of the step study: the four corners of the grid and the
# slowest slew into every load, where the output edge is shortest against
# the window
proc char::step_points {} {
    variable slews
    variable loads
    set i [expr {[llength $slews] - 1}]
    set j [expr {[llength $loads] - 1}]
    set points [list {0 0} [list 0 $j]]
    for {set load 0} {$load <= $j} {incr load} {
        lappend points [list $i $load]
    }
    return $points
}

proc char::fail {where message} {
    error "characterise $where: $message"
}

proc char::read_cells {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root cells.tcl]
    }
    set text [read_file $path "characterise: cell table"]
    set interp [interp create -safe]
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "characterise: cell table $path: $message"
    }
    set cells [$interp eval {set cells}]
    interp delete $interp
    return $cells
}

proc char::cell {cells name} {
    if {![dict exists $cells $name]} {
        error "characterise: $name is not in cells.tcl"
    }
    return [dict get $cells $name]
}

proc char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "characterise: unknown corner $name"
    }
    return [dict get $corners $name]
}

# Liberty function, evaluated on a dict of 0 and 1
proc char::evaluate {function values} {
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^+()]|\s+|\S} $function] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $values $token]} {
                    error "function $function names $token, which has no value"
                }
                append expression [dict get $values $token]
            }
            {^&$} { append expression && }
            {^[|+]$} { append expression || }
            {^[!^()]$} { append expression $token }
            {^\s+$} { append expression " " }
            default { error "function $function: cannot read '$token'" }
        }
    }
    if {[catch {expr "($expression) ? 1 : 0"} value]} {
        error "function $function: $value"
    }
    return $value
}

# every assignment of the pins in a list, the first pin changing least often
proc char::assignments {pins} {
    set result {{}}
    foreach pin $pins {
        set next {}
        foreach partial $result {
            foreach level {0 1} {
                lappend next [dict merge $partial [dict create $pin $level]]
            }
        }
        set result $next
    }
    return $result
}

# side states of a timing group: allowed by its when, and making the output
# follow the pin with the group's sense. A group that lists its states (each
# the inputs held high, every other input low) is not enumerated, and a
# dynamic cell must list them.
proc char::side_states {cell group} {
    set pin [dict get $group pin]
    set output [dict get $group output]
    set function [dict get $cell function $output]
    set when [expr {[dict exists $group when] ? [dict get $group when] : ""}]
    set sides [lsearch -all -inline -exact -not [dict get $cell inputs] $pin]
    if {[dict exists $group states]} {
        set candidates [listed_states $sides [dict get $group states] "$pin to $output"]
    } elseif {[precharge_pin $cell] ne ""} {
        error "$pin to $output of a dynamic cell lists no side states"
    } else {
        set candidates [assignments $sides]
    }
    set states {}
    foreach state $candidates {
        set allowed [expr {$when eq "" || [evaluate $when $state]}]
        set low [evaluate $function [dict merge $state [dict create $pin 0]]]
        set high [evaluate $function [dict merge $state [dict create $pin 1]]]
        set sense [expr {$low == $high ? "" : $high ? "positive_unate" : "negative_unate"}]
        if {$allowed && $sense eq [dict get $group sense]} {
            lappend states $state
        } elseif {[dict exists $group states]} {
            error "$pin to $output: the listed state [high_pins $state] does not make $output follow $pin as [dict get $group sense]"
        }
    }
    return $states
}

# listed states as assignments of the side pins
proc char::listed_states {sides listed where} {
    set states {}
    foreach high $listed {
        foreach pin $high {
            if {$pin ni $sides} {
                error "$where: the listed state {$high} names $pin, which is not a side input"
            }
        }
        set state {}
        foreach pin $sides {
            dict set state $pin [expr {$pin in $high}]
        }
        if {$state in $states} {
            error "$where: the state {$high} is listed twice"
        }
        lappend states $state
    }
    return $states
}

proc char::high_pins {state} {
    set high {}
    dict for {pin level} $state {
        if {$level} {
            lappend high $pin
        }
    }
    return "{$high}"
}

proc char::precharge_pin {cell} {
    if {[dict exists $cell precharge]} {
        return [dict get $cell precharge]
    }
    return ""
}

# input and output edges of a group's transient, in order. A static cell's
# input rises, then falls. A dynamic cell starts precharged: its clock falls
# (evaluation), then rises, and a data input rises once after the clock fell.
proc char::transient_edges {cell group} {
    set clock [precharge_pin $cell]
    if {$clock eq ""} {
        if {[dict get $group sense] eq "positive_unate"} {
            return {{rise fall} {rise fall}}
        }
        return {{rise fall} {fall rise}}
    }
    if {[dict get $group pin] eq $clock} {
        if {[dict get $group sense] ne "negative_unate"} {
            error "the clock arc to [dict get $group output] must be negative_unate"
        }
        return {{fall rise} {rise fall}}
    }
    if {[edges $group] ne "rise" || [dict get $group sense] ne "positive_unate"} {
        error "[dict get $group pin] to [dict get $group output] of a dynamic cell must be positive_unate with edges {rise}"
    }
    return {rise rise}
}

# transients of a group measure one output edge or two
proc char::edge_count {cell group} {
    return [llength [lindex [transient_edges $cell $group] 0]]
}

proc char::measures {count} {
    if {$count == 1} {
        return {d1 s1 q1 v1 i0 i1}
    }
    return {d1 s1 q1 v1 d2 s2 q2 v2 i0 i1 i2}
}

proc char::edges {group} {
    if {[dict exists $group edges]} {
        return [dict get $group edges]
    }
    return {rise fall}
}

# a cell whose output is a gate with series devices, not an inverter, gives
# its own settling resistance in cells.tcl, and a cell whose output follows
# its input through several stages its own margin
proc char::settle {cell} {
    variable settle_kohm
    variable default_settle_kohm
    variable margin_ns
    variable default_margin_ns
    variable corners
    set settle_kohm $default_settle_kohm
    set margin_ns $default_margin_ns
    foreach {key what} {settle_kohm resistance margin_ns margin} {
        if {![dict exists $cell $key]} continue
        set value [dict get $cell $key]
        foreach corner [dict keys $corners] {
            if {![dict exists $value $corner] || ![string is double -strict [dict get $value $corner]]
                    || [dict get $value $corner] <= 0} {
                error "$key '$value' gives no $what for $corner"
            }
        }
        set $key $value
    }
}

# time settings of one grid point, in ns; fineness divides every step. An
# output edge shorter than edge_limit runs again at the edge over edge_divisor.
proc char::window {corner slew load {fineness 1}} {
    variable margin_ns
    variable settle_kohm
    variable first_edge_ns
    variable steps_per_window
    variable steps_per_edge
    variable default_settle_kohm
    variable default_margin_ns
    set ramp [expr {$slew / 0.6}]
    set tail [expr {[dict get $settle_kohm $corner] * $load}]
    set span [expr {$ramp + [dict get $margin_ns $corner] + $tail}]
    # the step is that of a cell with the default resistance and margin, so
    # that a cell's own lengthens its windows and not its step
    set usual [expr {[dict get $default_settle_kohm $corner] * $load}]
    set usual_span [expr {$ramp + [dict get $default_margin_ns $corner] + $usual}]
    set coarse [expr {$usual_span / $steps_per_window}]
    set t1 $first_edge_ns
    set t2 [expr {$t1 + $span}]
    set end [expr {$t2 + $span}]
    return [dict create ramp $ramp t1 $t1 t2 $t2 end $end stop [expr {$end + 0.01}] step [expr {$coarse / $fineness}] \
        edge_limit [expr {$coarse * $steps_per_edge}] edge_divisor [expr {$steps_per_edge * $fineness}]]
}

# the measurements of a point, its run again where the shorter output edge
# is below the window's edge_limit, and the R line that edge_measures ends
# with, which then reads the second run
proc char::measured_lines {w edges label stop measures} {
    set repeated [lrange $measures 0 end-1]
    return [list {*}$repeated {*}[refine_lines $w $edges $label $stop $repeated] [lindex $measures end]]
}

# the run again of a point whose shorter output edge is below the window's
# edge_limit, at that edge over edge_divisor: the edges' slew vectors s1 (and
# s2), the point's P line and the measurements, which the run repeats
proc char::refine_lines {w edges label stop measures} {
    set lines [list "let edge = s1"]
    if {$edges > 1} {
        lappend lines "if s2 < edge" "let edge = s2" "end"
    }
    lappend lines "if edge < [format %.6g [expr {[dict get $w edge_limit] * 1e-9}]]" \
        "let fine = edge / [dict get $w edge_divisor]" "echo \"P $label\"" \
        "tran \$&fine [ns $stop] 0 \$&fine" {*}$measures "end"
    return $lines
}

proc char::ns {value} {
    return [format %.6gn $value]
}

proc char::subckt_ports {netlist cellname} {
    if {![file exists $netlist]} {
        error "missing netlist $netlist"
    }
    set text [read_file $netlist netlist]
    if {![regexp -line -nocase "^\\.subckt\\s+$cellname\\s+(\[^\n\]*)$" $text -> ports]} {
        error "$netlist has no .subckt $cellname"
    }
    return [string trim $ports]
}

proc char::deck_header {cellname cell corner netlist title driven} {
    variable root
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set lines [list "* $title" ".lib $models [dict get $c section]" ".include $netlist" \
        ".temp [dict get $c temp]" "vvdd vdd 0 dc $vdd" "vvss vss 0 dc 0"]
    foreach pin [dict get $cell inputs] {
        if {$pin in $driven} {
            lappend lines "v_$pin $pin 0 pwl(0 0 1n 0)"
        } else {
            lappend lines "v_$pin $pin 0 dc 0"
        }
    }
    set connections {}
    foreach port [subckt_ports $netlist $cellname] {
        switch -- [string toupper $port] {
            VDD { lappend connections vdd }
            VSS { lappend connections vss }
            default { lappend connections $port }
        }
    }
    lappend lines "xcell $connections $cellname"
    return $lines
}

# one two-edge transient of a timing group: the input rises, then falls
proc char::transient_lines {corner group state point tag {fineness 1} {keep {}}} {
    variable slews
    variable loads
    set vdd [dict get [corner $corner] vdd]
    lassign $point i j
    set slew [lindex $slews $i]
    set load [lindex $loads $j]
    set w [window $corner $slew $load $fineness]
    set pin [dict get $group pin]
    set output [string tolower [dict get $group output]]
    set in [string tolower $pin]
    set t1 [dict get $w t1]
    set t2 [dict get $w t2]
    set ramp [dict get $w ramp]
    set pwl [list 0 0 [ns $t1] 0 [ns [expr {$t1 + $ramp}]] $vdd [ns $t2] $vdd \
        [ns [expr {$t2 + $ramp}]] 0]

    set first [expr {[dict get $group sense] eq "positive_unate" ? "rise" : "fall"}]
    set second [expr {$first eq "rise" ? "fall" : "rise"}]

    set lines [list "echo \"P $tag $i $j\"" "alter cload = ${load}p" "alter @v_$pin\[pwl\] = \[ $pwl \]"]
    dict for {side level} $state {
        lappend lines "alter @v_$side\[dc\] = [expr {$level ? $vdd : 0}]"
    }
    lappend lines "tran [ns [dict get $w step]] [ns [dict get $w stop]] 0 [ns [dict get $w step]]"
    set measures [edge_measures $in $output $vdd [list 1 rise $first $t1 $t2 2 fall $second $t2 [dict get $w end]] \
        [list 0 $t1 1 $t2 2 [dict get $w end]] "$tag $i $j"]
    lappend lines {*}[measured_lines $w 2 "$tag $i $j" [dict get $w stop] $measures] {*}$keep "destroy all"
    return $lines
}

# measurements of each edge {n input-edge output-edge from to}: delay, slew,
# supply charge over its window and the output's level at its end, then
# the supply current at each reading {n at}, echoed on one R line
proc char::edge_measures {in output vdd edges reads label} {
    set mid [expr {0.5 * $vdd}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set lines {}
    set names {}
    foreach {n inedge edge from to} $edges {
        lappend lines "meas tran d$n trig v($in) val=$mid $inedge=1 targ v($output) val=$mid $edge=1"
        if {$edge eq "rise"} {
            lappend lines "meas tran s$n trig v($output) val=$low rise=1 targ v($output) val=$high rise=1"
        } else {
            lappend lines "meas tran s$n trig v($output) val=$high fall=1 targ v($output) val=$low fall=1"
        }
        lappend lines "meas tran q$n integ i(vvdd) from=[ns $from] to=[ns $to]"
        lappend lines "meas tran v$n find v($output) at=[ns $to]"
        lappend names d$n s$n q$n v$n
    }
    foreach {n at} $reads {
        lappend lines "meas tran i$n find i(vvdd) at=[ns $at]"
        lappend names i$n
    }
    set values {}
    foreach name $names {
        append values " \$&$name"
    }
    lappend lines "echo \"R $label$values\""
    return $lines
}

# one transient of a dynamic cell's group. It starts precharged (CLK high),
# so no node starts from a DC point with CLK low. A clock group's CLK falls
# at t1 and rises at t2; a data group's CLK falls before t1 and its pin
# rises at t1, with one window to t2.
proc char::dynamic_lines {corner cell group state point tag {fineness 1} {keep {}}} {
    variable slews
    variable loads
    variable clock_slew
    variable margin_ns
    variable first_edge_ns
    set vdd [dict get [corner $corner] vdd]
    set clock [precharge_pin $cell]
    lassign $point i j
    set slew [lindex $slews $i]
    set load [lindex $loads $j]
    set w [window $corner $slew $load $fineness]
    set pin [dict get $group pin]
    set output [string tolower [dict get $group output]]
    set in [string tolower $pin]
    set ramp [dict get $w ramp]
    lassign [transient_edges $cell $group] inputs outputs

    set lines [list "echo \"P $tag $i $j\"" "alter cload = ${load}p"]
    if {$pin eq $clock} {
        set t1 [dict get $w t1]
        set t2 [dict get $w t2]
        set end [dict get $w end]
        set pwl [list 0 $vdd [ns $t1] $vdd [ns [expr {$t1 + $ramp}]] 0 [ns $t2] 0 [ns [expr {$t2 + $ramp}]] $vdd]
        lappend lines "alter @v_$pin\[pwl\] = \[ $pwl \]"
        set windows [list 1 $t1 $t2 2 $t2 $end]
        set reads [list 0 $t1 1 $t2 2 $end]
    } else {
        set fall [expr {$clock_slew / 0.6}]
        set t1 [expr {$first_edge_ns + $fall + [dict get $margin_ns $corner]}]
        set t2 [expr {$t1 + [dict get $w t2] - [dict get $w t1]}]
        set end $t2
        lappend lines "alter @v_$clock\[pwl\] = \[ 0 $vdd [ns $first_edge_ns] $vdd [ns [expr {$first_edge_ns + $fall}]] 0 \]" \
            "alter @v_$pin\[pwl\] = \[ 0 0 [ns $t1] 0 [ns [expr {$t1 + $ramp}]] $vdd \]"
        set windows [list 1 $t1 $t2]
        set reads [list 0 $t1 1 $t2]
    }
    dict for {side level} $state {
        if {$side eq $clock} continue
        lappend lines "alter @v_$side\[dc\] = [expr {$level ? $vdd : 0}]"
    }
    lappend lines "tran [ns [dict get $w step]] [ns [expr {$end + 0.01}]] 0 [ns [dict get $w step]]"
    set edges {}
    foreach {n from to} $windows inedge $inputs edge $outputs {
        lappend edges $n $inedge $edge $from $to
    }
    set measures [edge_measures $in $output $vdd $edges $reads "$tag $i $j"]
    lappend lines {*}[measured_lines $w [llength $outputs] "$tag $i $j" [expr {$end + 0.01}] $measures] \
        {*}$keep "destroy all"
    return $lines
}

# the transient of a group at one point, static or dynamic
proc char::group_lines {corner cell group state point tag {fineness 1} {keep {}}} {
    if {[precharge_pin $cell] eq ""} {
        return [transient_lines $corner $group $state $point $tag $fineness $keep]
    }
    return [dynamic_lines $corner $cell $group $state $point $tag $fineness $keep]
}

# pins a group's deck drives with a PWL source
proc char::driven_pins {cell group} {
    set clock [precharge_pin $cell]
    if {$clock eq "" || [dict get $group pin] eq $clock} {
        return [list [dict get $group pin]]
    }
    return [list [dict get $group pin] $clock]
}

proc char::group_deck {cellname cell corner groupname netlist} {
    variable search_points
    variable slews
    variable loads
    set group [dict get $cell groups $groupname]
    set states [side_states $cell $group]
    if {[llength $states] == 0} {
        error "group $groupname has no side state that makes [dict get $group output] follow [dict get $group pin]"
    }
    set count_edges [edge_count $cell $group]
    set lines [deck_header $cellname $cell $corner $netlist "$cellname $groupname $corner, written by char/characterise.tcl" \
        [driven_pins $cell $group]]
    lappend lines "cload [dict get $group output] 0 1f" ".control" "set num_threads=1" "set rndseed=1" \
        "save v([string tolower [dict get $group pin]]) v([string tolower [dict get $group output]]) i(vvdd)"

    # search
    set count [llength $states]
    foreach point $search_points {
        for {set k 0} {$k < $count} {incr k} {
            set at [join $point _]
            set keep {}
            for {set edge 1} {$edge <= $count_edges} {incr edge} {
                lappend keep "set d_${k}_${at}_$edge = \$&d$edge"
            }
            lappend lines {*}[group_lines $corner $cell $group [lindex $states $k] $point $k 1 $keep]
        }
    }

    # slowest states: k is flagged where no other state is slower
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "set f_$k = 0"
        foreach point $search_points {
            set at [join $point _]
            for {set edge 1} {$edge <= $count_edges} {incr edge} {
                set depth 0
                for {set other 0} {$other < $count} {incr other} {
                    if {$other == $k} continue
                    lappend lines "if \$d_${k}_${at}_$edge >= \$d_${other}_${at}_$edge"
                    incr depth
                }
                lappend lines "set f_$k = 1"
                for {} {$depth > 0} {incr depth -1} {
                    lappend lines "end"
                }
            }
        }
        lappend lines "echo \"F $k \$f_$k\""
    }

    # whole grid for the flagged states
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "if \$f_$k > 0"
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                if {[list $i $j] in $search_points} continue
                lappend lines {*}[group_lines $corner $cell $group [lindex $states $k] [list $i $j] $k]
            }
        }
        lappend lines "end"
    }
    lappend lines "echo DONE" ".endc" ".end"
    return [dict create text [join $lines \n]\n states $states edges $count_edges]
}

# capacitance of every input against every side state, leakage in every state
proc char::pins_deck {cellname cell corner netlist} {
    variable slews
    variable loads
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set inputs [dict get $cell inputs]
    set lines [deck_header $cellname $cell $corner $netlist "$cellname pins $corner, written by char/characterise.tcl" $inputs]
    set saved {i(vvdd)}
    foreach pin $inputs {
        lappend saved "i(v_[string tolower $pin])"
    }
    lappend lines ".control" "set num_threads=1" "set rndseed=1" "save [join $saved]"
    set w [window $corner [lindex $slews 1] [lindex $loads 0]]
    set t1 [dict get $w t1]
    set t2 [dict get $w t2]
    set ramp [dict get $w ramp]
    foreach pin $inputs {
        set sides [lsearch -all -inline -exact -not $inputs $pin]
        set k 0
        foreach state [assignments $sides] {
            set pwl [list 0 0 [ns $t1] 0 [ns [expr {$t1 + $ramp}]] $vdd [ns $t2] $vdd \
                [ns [expr {$t2 + $ramp}]] 0]
            lappend lines "echo \"P $pin $k\"" "alter @v_$pin\[pwl\] = \[ $pwl \]"
            dict for {side level} $state {
                set v [expr {$level ? $vdd : 0}]
                lappend lines "alter @v_$side\[pwl\] = \[ 0 $v 1n $v \]"
            }
            lappend lines "tran [ns [dict get $w step]] [ns [dict get $w stop]] 0 [ns [dict get $w step]]" \
                "meas tran qr integ i(v_[string tolower $pin]) from=[ns $t1] to=[ns $t2]" \
                "meas tran qf integ i(v_[string tolower $pin]) from=[ns $t2] to=[ns [dict get $w end]]" \
                "echo \"C $pin $k \$&qr \$&qf\"" "destroy all"
            incr k
        }
    }
    set k 0
    foreach state [assignments $inputs] {
        lappend lines "echo \"P leakage $k\""
        dict for {pin level} $state {
            set v [expr {$level ? $vdd : 0}]
            lappend lines "alter @v_$pin\[pwl\] = \[ 0 $v 1n $v \]"
        }
        # static power from every source, the inputs' gate leakage included
        set terms [list "$vdd * i(vvdd)"]
        dict for {pin level} $state {
            if {$level} {
                lappend terms "$vdd * i(v_[string tolower $pin])"
            }
        }
        lappend lines "op" "let pleak = [join $terms { + }]" "echo \"L $k \$&pleak\"" "destroy all"
        incr k
    }
    lappend lines "echo DONE" ".endc" ".end"
    return [join $lines \n]\n
}

# side states of each input of a dynamic cell: those its groups list
proc char::pin_states {cell pin} {
    set states {}
    dict for {name group} [dict get $cell groups] {
        if {[dict get $group pin] ne $pin} continue
        foreach state [side_states $cell $group] {
            if {$state ni $states} {
                lappend states $state
            }
        }
    }
    if {[llength $states] == 0} {
        error "no timing group lists a side state for $pin"
    }
    return $states
}

# input states of a dynamic cell's leakage: every listed side state and the
# state with every input low, each as the inputs held high besides the clock
proc char::leakage_sets {cell} {
    set clock [precharge_pin $cell]
    set sets [list {}]
    dict for {name group} [dict get $cell groups] {
        foreach state [side_states $cell $group] {
            set high {}
            foreach pin [dict get $cell inputs] {
                if {$pin ne $clock && [dict exists $state $pin] && [dict get $state $pin]} {
                    lappend high $pin
                }
            }
            if {$high ni $sets} {
                lappend sets $high
            }
        }
    }
    return $sets
}

# pin capacitance and leakage of a dynamic cell on its listed states. A data
# pin is driven after the clock fell, the clock from a precharged start, and
# the leakage is read at the end of a precharge and of the evaluation that
# follows, with every output read beside it.
proc char::dynamic_pins_deck {cellname cell corner netlist} {
    variable slews
    variable loads
    variable clock_slew
    variable margin_ns
    variable first_edge_ns
    variable precharge_ns
    variable leakage_evaluation_ns
    variable leakage_read_ns
    set vdd [dict get [corner $corner] vdd]
    set clock [precharge_pin $cell]
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set lines [deck_header $cellname $cell $corner $netlist "$cellname pins $corner, written by char/characterise.tcl" $inputs]
    set saved {i(vvdd)}
    foreach pin $inputs {
        lappend saved "i(v_[string tolower $pin])"
    }
    foreach output $outputs {
        lappend saved "v([string tolower $output])"
    }
    lappend lines ".control" "set num_threads=1" "set rndseed=1" "save [join $saved]"
    set w [window $corner [lindex $slews 1] [lindex $loads 0]]
    set ramp [dict get $w ramp]
    set span [expr {[dict get $w t2] - [dict get $w t1]}]
    set fall [expr {$clock_slew / 0.6}]
    set expected {}
    foreach pin $inputs {
        set current "i(v_[string tolower $pin])"
        if {$pin eq $clock} {
            set t1 [dict get $w t1]
            set t2 [dict get $w t2]
            set end [dict get $w end]
            set pwl [list 0 $vdd [ns $t1] $vdd [ns [expr {$t1 + $ramp}]] 0 [ns $t2] 0 [ns [expr {$t2 + $ramp}]] $vdd]
            set rise [list $t2 $end]
            set drop [list $t1 $t2]
        } else {
            set t1 [expr {$first_edge_ns + $fall + [dict get $margin_ns $corner]}]
            set t2 [expr {$t1 + $span}]
            set end [expr {$t2 + $span}]
            set pwl [list 0 0 [ns $t1] 0 [ns [expr {$t1 + $ramp}]] $vdd [ns $t2] $vdd [ns [expr {$t2 + $ramp}]] 0]
            set rise [list $t1 $t2]
            set drop [list $t2 $end]
        }
        set k 0
        foreach state [pin_states $cell $pin] {
            lappend lines "echo \"P $pin $k\"" "alter @v_$pin\[pwl\] = \[ $pwl \]"
            if {$pin ne $clock} {
                lappend lines "alter @v_$clock\[pwl\] = \[ 0 $vdd [ns $first_edge_ns] $vdd [ns [expr {$first_edge_ns + $fall}]] 0 \]"
            }
            dict for {side level} $state {
                if {$side eq $clock} continue
                set v [expr {$level ? $vdd : 0}]
                lappend lines "alter @v_$side\[pwl\] = \[ 0 $v 1n $v \]"
            }
            lappend lines "tran [ns [dict get $w step]] [ns [expr {$end + 0.01}]] 0 [ns [dict get $w step]]" \
                "meas tran qr integ $current from=[ns [lindex $rise 0]] to=[ns [lindex $rise 1]]" \
                "meas tran qf integ $current from=[ns [lindex $drop 0]] to=[ns [lindex $drop 1]]" \
                "echo \"C $pin $k \$&qr \$&qf\"" "destroy all"
            incr k
        }
        dict set expected capacitance $pin $k
    }

    set evaluate [expr {$precharge_ns + $fall}]
    set end [expr {$evaluate + $leakage_evaluation_ns}]
    set step [expr {$leakage_evaluation_ns / 400.0}]
    set k 0
    set leakage_states {}
    foreach high [leakage_sets $cell] {
        lappend lines "echo \"P leakage_run $k\"" \
            "alter @v_$clock\[pwl\] = \[ 0 $vdd [ns $precharge_ns] $vdd [ns $evaluate] 0 \]"
        foreach pin $inputs {
            if {$pin eq $clock} continue
            set v [expr {$pin in $high ? $vdd : 0}]
            lappend lines "alter @v_$pin\[pwl\] = \[ 0 $v 1n $v \]"
        }
        lappend lines "tran [ns $step] [ns [expr {$end + 0.01}]] 0 [ns $step]"
        foreach {level at} [list 1 $precharge_ns 0 $end] {
            set from [ns [expr {$at - $leakage_read_ns}]]
            set terms [list "$vdd * ivdd_$level"]
            lappend lines "meas tran ivdd_$level avg i(vvdd) from=$from to=[ns $at]"
            foreach pin $inputs {
                if {$pin in $high || ($pin eq $clock && $level)} {
                    set name i[string tolower $pin]_$level
                    lappend lines "meas tran $name avg i(v_[string tolower $pin]) from=$from to=[ns $at]"
                    lappend terms "$vdd * $name"
                }
            }
            set levels {}
            foreach output $outputs {
                set name v[string tolower $output]_$level
                lappend lines "meas tran $name find v([string tolower $output]) at=[ns $at]"
                append levels " \$&$name"
            }
            lappend lines "let pleak_$level = [join $terms { + }]" \
                "echo \"L $k $level \$&pleak_$level$levels\""
            set state [dict create]
            foreach pin $inputs {
                dict set state $pin [expr {$pin eq $clock ? $level : ($pin in $high)}]
            }
            lappend leakage_states $state
        }
        lappend lines "destroy all"
        incr k
    }
    dict set expected leakage $leakage_states
    lappend lines "echo DONE" ".endc" ".end"
    return [dict create text [join $lines \n]\n expected $expected]
}

# the capacitance and leakage lines of a pins deck: the charges by pin and
# state, and each leakage line's fields (of the given width, its last
# numbers checked) with the point it was read at
proc char::scan_pins {text where inputs vdd width numbers} {
    set point "before the first transient"
    set done 0
    set charge {}
    set readings {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^P (\S+) (\d+)$} $line -> what k]} {
            set point "$what state $k"
            continue
        }
        check_line $line $where $point
        if {[regexp {^C } $line]} {
            charge_line $line $where $point $inputs $vdd charge
            continue
        }
        if {[regexp {^L } $line]} {
            lappend readings [fields $line $width $numbers $where $point] $point
            continue
        }
        if {$line eq "DONE"} {
            set done 1
        }
    }
    if {!$done} {
        fail $where "ngspice stopped early, $point"
    }
    return [list $charge $readings]
}

# a capacitance line: the charge of a pin's rise and fall over the swing (pF)
proc char::charge_line {line where point inputs vdd chargeName} {
    upvar $chargeName charge
    lassign [fields $line 5 2 $where $point] - pin k rise fall
    if {$pin ni $inputs} {
        fail $where "$point: garbled measurement line '$line'"
    }
    dict set charge $pin $k [list [expr {-$rise / $vdd * 1e12}] [expr {$fall / $vdd * 1e12}]]
}

# rise and fall capacitances of every input, each measured in its number of states
proc char::capacitances {charge inputs counts where} {
    set capacitance {}
    foreach pin $inputs count $counts {
        if {![dict exists $charge $pin] || [dict size [dict get $charge $pin]] != $count} {
            fail $where "capacitance of $pin not measured in every side state"
        }
        set rise {}
        set fall {}
        dict for {k pair} [dict get $charge $pin] {
            lappend rise [lindex $pair 0]
            lappend fall [lindex $pair 1]
        }
        dict set capacitance $pin [dict create rise $rise fall $fall]
    }
    return $capacitance
}

# pin capacitance and leakage of a dynamic cell from its deck's output. A
# leakage reading whose outputs disagree with the function is refused.
proc char::parse_dynamic_pins {text where cell vdd expected} {
    variable glitch_level
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    lassign [scan_pins $text $where $inputs $vdd [expr {4 + [llength $outputs]}] [expr {1 + [llength $outputs]}]] \
        charge readings
    set leakage {}
    foreach {fields point} $readings {
        lassign $fields - k level power
        if {![string is integer -strict $k] || $level ni {0 1}} {
            fail $where "$point: garbled measurement line '[join $fields]'"
        }
        dict set leakage "$k $level" [list [expr {-$power * 1e12}] [lrange $fields 4 end]]
    }

    set states [dict get $expected leakage]
    if {[dict size $leakage] != [llength $states]} {
        fail $where "leakage measured in [dict size $leakage] of [llength $states] input states"
    }
    set leakage_states {}
    set index 0
    foreach state $states {
        set key "[expr {$index / 2}] [expr {1 - $index % 2}]"
        if {![dict exists $leakage $key]} {
            fail $where "no leakage reading for state $key"
        }
        lassign [dict get $leakage $key] power levels
        foreach output $outputs level $levels {
            set want [evaluate [dict get $cell function $output] $state]
            set wrong [expr {$want ? $level < (1 - $glitch_level) * $vdd : $level > $glitch_level * $vdd}]
            if {$wrong} {
                fail $where "leakage state [high_pins $state]: $output is [format %.3f $level] V, the function gives $want, so the reading is refused"
            }
        }
        lappend leakage_states [list $state $power]
        incr index
    }

    set counts [lmap pin $inputs {dict get $expected capacitance $pin}]
    return [dict create capacitance [capacitances $charge $inputs $counts $where] leakage $leakage_states]
}

# the constraint's listed states, and the outputs each must keep low: the
# outputs whose function is 0 with the pin low in evaluation, of which at
# least one the pin held high would raise
proc char::constraint_states {cell name} {
    set constraint [dict get $cell constraints $name]
    set pin [dict get $constraint pin]
    set clock [dict get $constraint related]
    if {$clock ne [precharge_pin $cell]} {
        error "constraint $name is related to $clock, not to the precharge pin"
    }
    if {[dict get $constraint type] ne "setup_falling" || [dict get $constraint edges] ne "fall"} {
        error "constraint $name: only setup_falling on the falling edge is characterised"
    }
    if {![dict exists $constraint states]} {
        error "constraint $name lists no side states"
    }
    set sides [lsearch -all -inline -exact -not [lsearch -all -inline -exact -not [dict get $cell inputs] $pin] $clock]
    set result {}
    foreach state [listed_states $sides [dict get $constraint states] $name] {
        set low [dict merge $state [dict create $pin 0 $clock 0]]
        set high [dict merge $state [dict create $pin 1 $clock 0]]
        set watched {}
        set raised 0
        foreach output [dict get $cell outputs] {
            set function [dict get $cell function $output]
            if {![evaluate $function $low]} {
                lappend watched $output
                if {[evaluate $function $high]} {
                    set raised 1
                }
            }
        }
        if {!$raised} {
            error "constraint $name: with $pin high the state [high_pins $state] raises no output, so a late fall corrupts nothing"
        }
        lappend result [list $state $watched]
    }
    return $result
}

# the grid in the order the searches walk it, each point next to the last
proc char::constraint_walk {} {
    variable constraint_slews
    set count [llength $constraint_slews]
    set walk {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            lappend row [list $i $j]
        }
        if {$i % 2} {
            set row [lreverse $row]
        }
        lappend walk {*}$row
    }
    return $walk
}

# setup_falling of one pin against the clock. At each grid point a search
# finds the least setup at which every watched output stays below the
# glitch level from the clock's 50% point through the evaluation: from the
# last point's result it steps away, doubling, until the result changes,
# then halves the bracket down to the resolution. Setup is the time from
# the pin's 50% point to the clock's, positive when the pin falls first.
proc char::constraint_deck {cellname cell corner name netlist} {
    variable constraint_slews
    variable constraint_first_step
    variable constraint_resolution
    variable constraint_steps
    variable constraint_limit
    variable constraint_time_step
    variable evaluation_ns
    variable first_edge_ns
    variable glitch_level
    set vdd [dict get [corner $corner] vdd]
    set constraint [dict get $cell constraints $name]
    set pin [dict get $constraint pin]
    set clock [dict get $constraint related]
    set states [constraint_states $cell $name]
    set lines [deck_header $cellname $cell $corner $netlist "$cellname $name $corner, written by char/characterise.tcl" \
        [list $pin $clock]]
    set saved [list v([string tolower $pin]) v([string tolower $clock])]
    foreach output [dict get $cell outputs] {
        lappend saved v([string tolower $output])
    }
    lappend lines ".control" "set num_threads=1" "set rndseed=1" "save [join $saved]"
    set level [expr {$glitch_level * $vdd}]
    set k 0
    foreach entry $states {
        lassign $entry state watched
        dict for {side value} $state {
            lappend lines "alter @v_$side\[dc\] = [expr {$value ? $vdd : 0}]"
        }
        lappend lines "set start = 0"
        foreach point [constraint_walk] {
            lassign $point i j
            set pin_ramp [expr {[lindex $constraint_slews $i] / 0.6 * 1e-9}]
            set clock_ramp [expr {[lindex $constraint_slews $j] / 0.6 * 1e-9}]
            lappend lines "set t = \$start" "set lo = 0" "set hi = 0" "set haslo = 0" "set hashi = 0" \
                "set d = [expr {$constraint_first_step * 1e-9}]" "set searching = 1" "set steps = 0" \
                "repeat $constraint_steps" \
                "if \$searching > 0" \
                "if \$haslo > 0" "if \$hashi > 0" "let next = (\$lo + \$hi) / 2" "else" "let next = \$lo + \$d" \
                "let wider = \$d * 2" "set d = \$&wider" "end" "set t = \$&next" \
                "else" "if \$hashi > 0" "let next = \$hi - \$d" "let wider = \$d * 2" "set d = \$&wider" \
                "set t = \$&next" "end" "end"
            # clock's 50% point late enough that both ramps start after t = 0
            lappend lines "let lead = [expr {$pin_ramp / 2}] + \$t" \
                "if lead < [expr {$clock_ramp / 2}]" "let lead = [expr {$clock_ramp / 2}]" "end" \
                "let edge = [expr {$first_edge_ns * 1e-9}] + lead" \
                "let clock_start = edge - [expr {$clock_ramp / 2}]" "let clock_end = edge + [expr {$clock_ramp / 2}]" \
                "let pin_start = edge - \$t - [expr {$pin_ramp / 2}]" "let pin_end = edge - \$t + [expr {$pin_ramp / 2}]" \
                "let watch_end = edge + [expr {$evaluation_ns * 1e-9}]" "let stop = watch_end + 1e-11" \
                "alter @v_$clock\[pwl\] = \[ 0 $vdd \$&clock_start $vdd \$&clock_end 0 \]" \
                "alter @v_$pin\[pwl\] = \[ 0 $vdd \$&pin_start $vdd \$&pin_end 0 \]" \
                "set edge = \$&edge" "set watch_end = \$&watch_end" \
                "tran [ns $constraint_time_step] \$&stop 0 [ns $constraint_time_step]" \
                "echo \"P \$steps $i $j\"" "set ok = 1" "set peak = 0"
            foreach output $watched {
                set net [string tolower $output]
                lappend lines "meas tran peak_$net max v($net) from=\$edge to=\$watch_end" \
                    "if peak_$net > \$peak" "set peak = \$&peak_$net" "end" \
                    "if peak_$net >= $level" "set ok = 0" "end"
            }
            lappend lines "echo \"T $k $i $j \$t \$peak \$ok\"" "destroy all" \
                "if \$ok > 0" "set hi = \$t" "set hashi = 1" "else" "set lo = \$t" "set haslo = 1" "end" \
                "let count = \$steps + 1" "set steps = \$&count" \
                "if \$haslo > 0" "if \$hashi > 0" "let gap = \$hi - \$lo" \
                "if gap < [expr {$constraint_resolution * 1e-9 * 1.0001}]" "set searching = 0" "end" "end" "end" \
                "let reach = abs(\$t)" "if reach > [expr {$constraint_limit * 1e-9}]" "set searching = 0" "end" \
                "end" "end" \
                "echo \"S $k $i $j \$hi \$lo \$haslo \$hashi \$steps\"" "set start = \$hi"
        }
        incr k
    }
    lappend lines "echo DONE" ".endc" ".end"
    return [dict create text [join $lines \n]\n states $states]
}

# the search lines of a constraint deck: per state and point the least
# passing setup (ns), checked against the transients that gave it
proc char::parse_constraint {text where count} {
    variable constraint_slews
    variable constraint_resolution
    variable constraint_margin
    set size [llength $constraint_slews]
    set point "before the first transient"
    set done 0
    set trials {}
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^P (\d+) (\d+) (\d+)$} $line -> step i j]} {
            set point "transient $step at slew [lindex $constraint_slews $i] ns of the pin, [lindex $constraint_slews $j] ns of the clock"
            continue
        }
        check_line $line $where $point
        if {[regexp {^T } $line]} {
            lassign [fields $line 7 3 $where $point] - k i j t peak ok
            if {$ok ni {0 1} || ![string is integer -strict $k] || $k >= $count || $i >= $size || $j >= $size} {
                fail $where "$point: garbled search line '$line'"
            }
            dict lappend trials "$k $i $j" [list $t $ok]
            continue
        }
        if {[regexp {^S } $line]} {
            lassign [fields $line 9 5 $where $point] - k i j hi lo haslo hashi steps
            if {![string is integer -strict $k] || $k >= $count || $i >= $size || $j >= $size} {
                fail $where "garbled search line '$line'"
            }
            set at "state $k at slew [lindex $constraint_slews $i] ns of the pin, [lindex $constraint_slews $j] ns of the clock"
            if {!$haslo || !$hashi} {
                fail $where "$at: no boundary between passing and failing within the search"
            }
            if {$hi - $lo > $constraint_resolution * 1e-9 * 1.001 || $hi <= $lo} {
                fail $where "$at: the search ended with [format %.2f [expr {($hi - $lo) * 1e12}]] ps between a failing and a passing setup"
            }
            set passing {}
            set failing {}
            foreach trial [expr {[dict exists $trials "$k $i $j"] ? [dict get $trials "$k $i $j"] : {}}] {
                lassign $trial t ok
                if {$ok} {lappend passing $t} else {lappend failing $t}
            }
            if {[llength $passing] + [llength $failing] != $steps || $hi ni $passing || $lo ni $failing} {
                fail $where "$at: the result does not match its transients"
            }
            if {[tcl::mathfunc::max {*}$failing] >= [tcl::mathfunc::min {*}$passing]} {
                fail $where "$at: a setup of [format %.1f [expr {[tcl::mathfunc::max {*}$failing] * 1e12}]] ps failed above one that passed"
            }
            dict set found "$k $i $j" [expr {$hi * 1e9 + $constraint_margin}]
            continue
        }
        if {$line eq "DONE"} {
            set done 1
        }
    }
    if {!$done} {
        fail $where "ngspice stopped early, $point"
    }
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set worst ""
            for {set k 0} {$k < $count} {incr k} {
                if {![dict exists $found "$k $i $j"]} {
                    fail $where "no result for state $k at slew [lindex $constraint_slews $i] ns of the pin, [lindex $constraint_slews $j] ns of the clock"
                }
                set value [dict get $found "$k $i $j"]
                if {$worst eq "" || $value > $worst} {
                    set worst $value
                }
            }
            lappend row $worst
        }
        lappend rows $row
    }
    return $rows
}

# transients of one side state at chosen points, for the step study and its
# test; with timed, ngspice prints its analysis time after each
proc char::points_deck {cellname cell corner groupname netlist points fineness {timed 0}} {
    set group [dict get $cell groups $groupname]
    set state [lindex [side_states $cell $group] 0]
    set lines [deck_header $cellname $cell $corner $netlist "$cellname $groupname $corner, step study" [driven_pins $cell $group]]
    lappend lines "cload [dict get $group output] 0 1f" ".control" "set num_threads=1" "set rndseed=1" \
        "save v([string tolower [dict get $group pin]]) v([string tolower [dict get $group output]]) i(vvdd)"
    foreach point $points {
        lappend lines {*}[group_lines $corner $cell $group $state $point 0 $fineness]
        if {$timed} {
            lappend lines "rusage time"
        }
    }
    lappend lines "echo DONE" ".endc" ".end"
    return [join $lines \n]\n
}

# one two-edge transient of every side state of a group at any slew and load,
# between the grid's points; per state {d1 s1 d2 s2} in ns. Other states,
# each the inputs held high, may be run beside the group's own, and
# fineness divides every step.
proc char::probe {corner cellname groupname slew load folder {others {}} {fineness 1}} {
    set result {}
    dict for {state entry} [probe_entries $corner $cellname $groupname $slew $load $folder $others $fineness] {
        set names [lrange {d1 s1 d2 s2} 0 [expr {[dict exists $entry d2] ? 3 : 1}]]
        dict set result $state [lmap name $names {expr {[dict get $entry $name] * 1e9}}]
    }
    return $result
}

# the same transients, per state every measurement of its R line as
# parse_group_lines reads it
proc char::probe_entries {corner cellname groupname slew load folder {others {}} {fineness 1}} {
    variable slews
    variable loads
    set where "$cellname $corner $groupname at $slew ns and $load pF"
    set cell [cell [read_cells] $cellname]
    if {![dict exists $cell groups $groupname]} {
        fail $where "no such timing group in cells.tcl"
    }
    set group [dict get $cell groups $groupname]
    set netlist [file join $::char::root build extracted $cellname.spice]
    set saved [list $slews $loads]
    set slews [list $slew]
    set loads [list $load]
    try {
        settle $cell
        set lines [deck_header $cellname $cell $corner $netlist "$cellname $groupname $corner, probe" [driven_pins $cell $group]]
        lappend lines "cload [dict get $group output] 0 1f" ".control" "set num_threads=1" "set rndseed=1"
        set states [side_states $cell $group]
        set sides [lsearch -all -inline -exact -not [dict get $cell inputs] [dict get $group pin]]
        foreach high $others {
            set state [lindex [listed_states $sides [list $high] "probe"] 0]
            if {$state ni $states} {
                lappend states $state
            }
        }
        set k 0
        foreach state $states {
            lappend lines {*}[group_lines $corner $cell $group $state {0 0} $k $fineness]
            incr k
        }
        lappend lines "echo DONE" ".endc" ".end"
        set output [run_spice $folder [join $lines \n]\n]
    } finally {
        lassign $saved slews loads
    }
    set parsed [parse_group_lines $output $where [llength $states] [edge_count $cell $group]]
    set result {}
    foreach state $states entry $parsed {
        dict set result $state $entry
    }
    return $result
}

# the R lines of a deck in state order, each a dict of the measure names
proc char::parse_group_lines {text where count {edges 2}} {
    set measure_names [measures $edges]
    set entries {}
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        check_line $line $where "probe"
        if {[regexp {^R } $line]} {
            set fields [fields $line [expr {4 + [llength $measure_names]}] [llength $measure_names] $where "probe"]
            set entry {}
            foreach name $measure_names value [lrange $fields 4 end] {
                dict set entry $name $value
            }
            lappend entries $entry
        }
        if {$line eq "DONE"} {
            set done 1
        }
    }
    if {!$done || [llength $entries] != $count} {
        fail $where "ngspice gave [llength $entries] of $count measurements"
    }
    return $entries
}

# measurement lines of a points deck, by point, and the analysis time after each
proc char::parse_points {text where {edges 2}} {
    set measure_names [measures $edges]
    set results {}
    set times {}
    set point "before the first transient"
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^P \d+ (\d+) (\d+)$} $line -> i j]} {
            set point "$i $j"
            continue
        }
        check_line $line $where "point $point"
        if {[regexp {^Total analysis time \(seconds\) = (\S+)$} $line -> seconds]} {
            lappend times $seconds
            continue
        }
        if {[regexp {^R } $line]} {
            set width [llength $measure_names]
            set fields [fields $line [expr {4 + $width}] $width $where "point $point"]
            set entry {}
            foreach name $measure_names value [lrange $fields 4 end] {
                dict set entry $name $value
            }
            dict set results [lrange $fields 2 3] $entry
            continue
        }
        if {$line eq "DONE"} {
            set done 1
        }
    }
    if {!$done} {
        fail $where "ngspice stopped early, point $point"
    }
    return [dict create results $results times $times]
}

# delays and slews of two runs against each other: the largest difference
# over 1% or 1 ps, which is within the bound when at most 1
proc char::step_error {coarse fine} {
    set worst 0.0
    set where ""
    dict for {point entry} $fine {
        if {![dict exists $coarse $point]} {
            error "point $point is missing from the coarse run"
        }
        foreach name {d1 s1 d2 s2} {
            if {![dict exists $entry $name]} continue
            set a [dict get $coarse $point $name]
            set b [dict get $entry $name]
            set bound [expr {max(0.01 * abs($b), 1e-12)}]
            set ratio [expr {abs($a - $b) / $bound}]
            if {$ratio > $worst} {
                set worst $ratio
                set where "$point $name: [format %.4g [expr {$a * 1e12}]] ps against [format %.4g [expr {$b * 1e12}]] ps"
            }
        }
    }
    return [list $worst $where]
}

proc char::read_file {path what} {
    if {![file exists $path]} {
        error "$what $path not found"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# written beside the target and renamed, so a failed run leaves nothing half
proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set fd [open $path.tmp w]
    puts -nonewline $fd $text
    close $fd
    file rename -force $path.tmp $path
}

# an ngspice error or warning line fails the run
proc char::check_line {line where point} {
    if {[regexp -nocase {^error|^warning from checkvalid|failed!|fatal|not available|no such|out of interval} $line]} {
        fail $where "$point: ngspice: $line"
    }
}

# fields of a measurement line, the numbers among them checked
proc char::fields {line count numbers where point} {
    set fields [split [regsub -all {\s+} $line " "] " "]
    if {[llength $fields] != $count} {
        fail $where "$point: garbled measurement line '$line'"
    }
    foreach value [lrange $fields end-[expr {$numbers - 1}] end] {
        if {![is_number $value]} {
            fail $where "$point: garbled measurement line '$line'"
        }
    }
    return $fields
}

# the current step settings against a ten times finer step at the points
# of the step study: worst share of the bound, where, and the analysis time
# of the coarse run
proc char::step_check {cellname cell corner groupname netlist folder} {
    set points [step_points]
    set runs {}
    set elapsed {}
    foreach fineness {1 10} {
        set deck [points_deck $cellname $cell $corner $groupname $netlist $points $fineness 1]
        set output [run_spice [file join $folder x$fineness] $deck]
        set edges [edge_count $cell [dict get $cell groups $groupname]]
        set parsed [parse_points $output "$cellname $corner $groupname" $edges]
        dict set runs $fineness [dict get $parsed results]
        dict set elapsed $fineness [lindex [dict get $parsed times] end]
    }
    lassign [step_error [dict get $runs 1] [dict get $runs 10]] worst where
    return [dict create worst $worst where $where seconds [dict get $elapsed 1]]
}

# a constraint's searches at the current time step and at a ten times
# finer one: the largest difference of any grid point (ns), where, and the
# seconds of the coarse run
proc char::constraint_step_check {cellname cell corner name netlist folder} {
    variable constraint_time_step
    variable constraint_slews
    set saved $constraint_time_step
    set runs {}
    try {
        foreach fineness {1 10} {
            set constraint_time_step [expr {$saved / $fineness}]
            set started [clock milliseconds]
            set deck [constraint_deck $cellname $cell $corner $name $netlist]
            set output [run_spice [file join $folder x$fineness] [dict get $deck text]]
            dict set runs $fineness [parse_constraint $output "$cellname $corner $name" [llength [dict get $deck states]]]
            dict set seconds $fineness [expr {([clock milliseconds] - $started) / 1000.0}]
        }
    } finally {
        set constraint_time_step $saved
    }
    set worst 0.0
    set where ""
    foreach point [constraint_walk] {
        lassign $point i j
        set difference [expr {abs([lindex [dict get $runs 1] $i $j] - [lindex [dict get $runs 10] $i $j])}]
        if {$difference > $worst} {
            set worst $difference
            set where "[lindex $constraint_slews $i] ns of the pin, [lindex $constraint_slews $j] ns of the clock"
        }
    }
    return [dict create worst $worst where $where seconds [dict get $seconds 1]]
}

# the output of a signoff bench run: the path given, or run.log in
# $SIGNOFF_DIR, for the post scripts
proc char::bench_log {argv usage} {
    global env
    if {[llength $argv] > 1} {
        error "usage: $usage"
    }
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        return [file join $env(SIGNOFF_DIR) run.log]
    }
    error "SIGNOFF_DIR is not set and no log is given"
}

proc char::is_number {text} {
    return [string is double -strict $text]
}

# ngspice output of a group deck: every search line, a flag per state and the
# grid of every flagged state, or an error naming the point
proc char::parse_group {text where states {edges 2}} {
    variable search_points
    variable slews
    variable loads
    set count [llength $states]
    set point "before the first transient"
    set results {}
    set flags {}
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^P (\d+) (\d+) (\d+)$} $line -> k i j]} {
            set point "state [lindex $states $k] at slew [lindex $slews $i] ns, load [lindex $loads $j] pF"
            continue
        }
        check_line $line $where $point
        if {[regexp {^R } $line]} {
            set names [measures $edges]
            set width [llength $names]
            set fields [fields $line [expr {4 + $width}] $width $where $point]
            lassign $fields - k i j
            set values [lrange $fields 4 end]
            if {![string is integer -strict $k] || $k >= $count || $i >= [llength $slews] || $j >= [llength $loads]} {
                fail $where "garbled measurement line '$line'"
            }
            set entry {}
            foreach name $names value $values {
                dict set entry $name $value
            }
            dict set results "$k $i $j" $entry
            continue
        }
        if {[regexp {^F (\d+) (\S+)$} $line -> k flag]} {
            if {$flag ni {0 1}} {
                fail $where "garbled flag line '$line'"
            }
            dict set flags $k $flag
            continue
        }
        if {$line eq "DONE"} {
            set done 1
        }
    }
    if {!$done} {
        fail $where "ngspice stopped early, $point"
    }

    # completeness
    for {set k 0} {$k < $count} {incr k} {
        foreach point $search_points {
            if {![dict exists $results "$k $point"]} {
                fail $where "no measurement of state [lindex $states $k] at search point $point"
            }
        }
        if {![dict exists $flags $k]} {
            fail $where "no flag for state [lindex $states $k]"
        }
    }

    # the flags must be the ones the search results give
    set expected [slowest_states $results $count $edges]
    for {set k 0} {$k < $count} {incr k} {
        if {[dict get $flags $k] != ($k in $expected)} {
            fail $where "ngspice flagged state [lindex $states $k] as [dict get $flags $k], the search gives [expr {$k in $expected}]"
        }
        if {$k ni $expected} continue
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                if {![dict exists $results "$k $i $j"]} {
                    fail $where "no measurement of state [lindex $states $k] at slew [lindex $slews $i] ns, load [lindex $loads $j] pF"
                }
            }
        }
    }
    return [dict create results $results slowest $expected]
}

# states that are slowest in either edge at any search point
proc char::slowest_states {results count {edges 2}} {
    variable search_points
    set slowest {}
    foreach point $search_points {
        foreach edge [lrange {d1 d2} 0 [expr {$edges - 1}]] {
            set worst [worst_state $results $count $point $edge]
            if {$worst ni $slowest} {
                lappend slowest $worst
            }
        }
    }
    return [lsort -integer $slowest]
}

# the state with the largest delay at a point; the first of equals
proc char::worst_state {results count point edge} {
    set worst ""
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $results "$k $point"]} continue
        set delay [dict get $results "$k $point" $edge]
        if {$worst eq "" || $delay > $best} {
            set worst $k
            set best $delay
        }
    }
    if {$worst eq ""} {
        error "no state was measured at $point"
    }
    return $worst
}

# table entries of one group from the parsed results, in ns and pJ
proc char::group_tables {corner group parsed where {cell {}}} {
    variable slews
    variable loads
    set vdd [dict get [corner $corner] vdd]
    set results [dict get $parsed results]
    set slowest [dict get $parsed slowest]
    if {$cell eq ""} {
        set cell [dict create inputs [dict get $group pin]]
    }
    set outputs [lindex [transient_edges $cell $group] 1]
    set tables {}
    set source {}
    set n 0
    foreach edge $outputs {
        incr n
        if {$edge ni [edges $group]} continue
        set delay_rows {}
        set slew_rows {}
        set energy_rows {}
        set state_rows {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set delay_row {}
            set slew_row {}
            set energy_row {}
            set state_row {}
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set k [worst_state [dict filter $results script {key value} {
                    expr {[lindex $key 0] in $slowest}
                }] [expr {[lindex $slowest end] + 1}] [list $i $j] d$n]
                set m [dict get $results "$k $i $j"]
                set w [window $corner [lindex $slews $i] [lindex $loads $j]]
                set level [dict get $m v$n]
                set settled [expr {$edge eq "rise" ? $level >= 0.98 * $vdd : $level <= 0.02 * $vdd}]
                if {!$settled} {
                    fail $where "output not settled ($level V) at the end of the $edge window, slew [lindex $slews $i] ns, load [lindex $loads $j] pF"
                }
                set span [expr {([dict get $w t2] - [dict get $w t1]) * 1e-9}]
                set leakage [expr {-$vdd * [dict get $m i0]}]
                set energy [expr {-$vdd * [dict get $m q$n] - $leakage * $span}]
                if {$edge eq "rise"} {
                    set energy [expr {$energy - [lindex $loads $j] * 1e-12 * $vdd * $vdd}]
                }
                lappend delay_row [expr {[dict get $m d$n] * 1e9}]
                lappend slew_row [expr {[dict get $m s$n] * 1e9}]
                lappend energy_row [expr {$energy * 1e12}]
                lappend state_row $k
            }
            lappend delay_rows $delay_row
            lappend slew_rows $slew_row
            lappend energy_rows $energy_row
            lappend state_rows $state_row
        }
        dict set tables cell_$edge $delay_rows
        dict set tables ${edge}_transition $slew_rows
        dict set tables ${edge}_power $energy_rows
        dict set source $edge $state_rows
    }
    return [dict create tables $tables source $source]
}

proc char::parse_pins {text where cell vdd} {
    set inputs [dict get $cell inputs]
    lassign [scan_pins $text $where $inputs $vdd 3 1] charge readings
    set leakage {}
    foreach {fields point} $readings {
        lassign $fields - k power
        dict set leakage $k [expr {-$power * 1e12}]
    }
    set states [assignments $inputs]
    if {[dict size $leakage] != [llength $states]} {
        fail $where "leakage measured in [dict size $leakage] of [llength $states] input states"
    }
    set counts [lrepeat [llength $inputs] [expr {1 << ([llength $inputs] - 1)}]]
    set capacitance [capacitances $charge $inputs $counts $where]
    set leakage_states {}
    set k 0
    foreach state $states {
        lappend leakage_states [list $state [dict get $leakage $k]]
        incr k
    }
    return [dict create capacitance $capacitance leakage $leakage_states]
}

proc char::run_spice {folder deck} {
    global env
    file mkdir $folder
    set fd [open [file join $folder deck.sp] w]
    puts -nonewline $fd $deck
    close $fd
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set fd [open [file join $folder .spiceinit] w]
    foreach model {psp103.osdi psp103_nqs.osdi} {
        puts $fd "osdi '[file join $osdi $model]'"
    }
    close $fd
    set env(OMP_NUM_THREADS) 1
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b deck.sp" 2>@1} output]
    set fd [open [file join $folder ngspice.log] w]
    puts $fd $output
    close $fd
    if {$status} {
        set last [lindex [split [string trim $output] \n] end]
        return -code error "ngspice failed: $last"
    }
    return $output
}

# transients only, not the operating points of the leakage states
proc char::count_transients {output} {
    return [expr {[regexp -all -line {^P \S+ \d+( \d+)?$} $output] - [regexp -all -line {^P leakage \d+$} $output]}]
}

proc char::write_result {path result} {
    set text ""
    dict for {key value} $result {
        append text [list $key $value] \n
    }
    write_file $path $text
}

proc char::read_result {path} {
    set text [read_file $path "characterisation result"]
    if {[catch {dict size $text}]} {
        error "characterisation result $path is garbled"
    }
    return $text
}

proc char::result_path {corner cellname group} {
    variable root
    return [file join $root build char $corner $cellname $group.res]
}

proc char::run {corner cellname groupname} {
    variable root
    variable slews
    variable loads
    set where "$cellname $corner $groupname"
    set cells [read_cells]
    set cell [cell $cells $cellname]
    corner $corner
    if {[catch {settle $cell} message]} {
        fail $where $message
    }
    set netlist [file join $root build extracted $cellname.spice]
    if {![file exists $netlist]} {
        fail $where "missing netlist $netlist"
    }
    set folder [file join $root build char $corner $cellname $groupname]
    file delete -force $folder
    set vdd [dict get [corner $corner] vdd]
    set started [clock milliseconds]

    if {$groupname eq "pins" && [precharge_pin $cell] ne ""} {
        if {[catch {dynamic_pins_deck $cellname $cell $corner $netlist} deck]} {
            fail $where $deck
        }
        if {[catch {run_spice $folder [dict get $deck text]} output]} {
            fail $where $output
        }
        set result [parse_dynamic_pins $output $where $cell $vdd [dict get $deck expected]]
    } elseif {$groupname eq "pins"} {
        if {[catch {pins_deck $cellname $cell $corner $netlist} deck]} {
            fail $where $deck
        }
        if {[catch {run_spice $folder $deck} output]} {
            fail $where $output
        }
        set result [parse_pins $output $where $cell $vdd]
    } elseif {[dict exists $cell constraints] && [dict exists $cell constraints $groupname]} {
        if {[catch {constraint_deck $cellname $cell $corner $groupname $netlist} deck]} {
            fail $where $deck
        }
        if {[catch {run_spice $folder [dict get $deck text]} output]} {
            fail $where $output
        }
        set rows [parse_constraint $output $where [llength [dict get $deck states]]]
        set result [dict create constraint [dict get $cell constraints $groupname] \
            constraint_slews $char::constraint_slews values $rows]
    } else {
        if {![dict exists $cell groups $groupname]} {
            fail $where "no such timing group in cells.tcl"
        }
        set group [dict get $cell groups $groupname]
        if {[catch {group_deck $cellname $cell $corner $groupname $netlist} deck]} {
            fail $where $deck
        }
        if {[catch {run_spice $folder [dict get $deck text]} output]} {
            fail $where $output
        }
        set parsed [parse_group $output $where [dict get $deck states] [dict get $deck edges]]
        set result [dict merge [group_tables $corner $group $parsed $where $cell] \
            [dict create states [dict get $deck states] slowest [dict get $parsed slowest]]]
    }
    dict set result cell $cellname
    dict set result corner $corner
    dict set result group $groupname
    dict set result slews $slews
    dict set result loads $loads
    dict set result transients [count_transients $output]
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    write_result [result_path $corner $cellname $groupname] $result
    puts "characterise $where: [dict get $result transients] transients in [dict get $result seconds] s"
}

proc char::main {argv} {
    variable corners
    set command [lindex $argv 0]
    switch -- $command {
        list {
            set cells [read_cells]
            foreach corner [dict keys $corners] {
                foreach name [lrange $argv 1 end] {
                    set cell [cell $cells $name]
                    set constraints [expr {[dict exists $cell constraints] ? [dict keys [dict get $cell constraints]] : {}}]
                    foreach group [concat pins [dict keys [dict get $cell groups]] $constraints] {
                        puts "build/char/$corner/$name/$group.res"
                    }
                }
            }
        }
        run {
            set parts [split [lindex $argv 1] /]
            if {[llength $parts] != 3} {
                error "usage: characterise.tcl run CORNER/CELL/GROUP"
            }
            run {*}$parts
        }
        probe {
            lassign [lrange $argv 1 end] corner cellname groupname slew load
            dict for {state values} [probe $corner $cellname $groupname $slew $load \
                    [file join $::char::root build probe $corner $cellname $groupname]] {
                set values [lmap value $values {expr {$value * 1e3}}]
                if {[llength $values] == 2} {
                    puts [format "%s: %.1f ps (slew %.1f)" $state {*}$values]
                } else {
                    puts [format "%s: first %.1f ps (slew %.1f), second %.1f ps (slew %.1f)" $state {*}$values]
                }
            }
        }
        count {
            set total 0
            set seconds 0
            foreach corner [lrange $argv 1 end] {
                foreach path [glob -nocomplain [file join $::char::root build char $corner * *.res]] {
                    set result [read_result $path]
                    incr total [dict get $result transients]
                    set seconds [expr {$seconds + [dict get $result seconds]}]
                }
            }
            puts [format "characterisation: %d transients, %.1f s of ngspice runs" $total $seconds]
        }
        default {
            error "usage: characterise.tcl list CELL... | run CORNER/CELL/GROUP | count CORNER... | probe CORNER CELL GROUP SLEW_NS LOAD_PF"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
