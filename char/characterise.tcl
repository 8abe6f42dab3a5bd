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
    variable settle_kohm {tt 25 ss 40}
    variable default_settle_kohm $settle_kohm
    variable first_edge_ns 0.02

    # largest time step: the window over steps_per_window, and at most the
    # expected output edge (edge_ns plus the load times the resistance) over
    # steps_per_edge; both set from the step study in doc/characterisation.rst
    variable steps_per_window 100
    variable steps_per_edge 10
    variable edge_ns 0.05

    # search points: smallest, middle and largest
    variable search_points [list {0 0} [list [expr {[llength $slews] / 2}] [expr {[llength $loads] / 2}]] \
        [list [expr {[llength $slews] - 1}] [expr {[llength $loads] - 1}]]]
}

# the four corners of the grid
proc char::grid_corners {} {
    variable slews
    variable loads
    set i [expr {[llength $slews] - 1}]
    set j [expr {[llength $loads] - 1}]
    return [list {0 0} [list 0 $j] [list $i 0] [list $i $j]]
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
# follow the pin with the group's sense
proc char::side_states {cell group} {
    set pin [dict get $group pin]
    set output [dict get $group output]
    set function [dict get $cell function $output]
    set when [expr {[dict exists $group when] ? [dict get $group when] : ""}]
    set sides [lsearch -all -inline -exact -not [dict get $cell inputs] $pin]
    set states {}
    foreach state [assignments $sides] {
        if {$when ne "" && ![evaluate $when $state]} {
            continue
        }
        set low [evaluate $function [dict merge $state [dict create $pin 0]]]
        set high [evaluate $function [dict merge $state [dict create $pin 1]]]
        if {$low == $high} {
            continue
        }
        set sense [expr {$high ? "positive_unate" : "negative_unate"}]
        if {$sense eq [dict get $group sense]} {
            lappend states $state
        }
    }
    return $states
}

proc char::edges {group} {
    if {[dict exists $group edges]} {
        return [dict get $group edges]
    }
    return {rise fall}
}

# a cell whose output is a gate with series devices, not an inverter, gives
# its own settling resistance in cells.tcl
proc char::settle {cell} {
    variable settle_kohm
    variable default_settle_kohm
    variable corners
    if {![dict exists $cell settle_kohm]} {
        set settle_kohm $default_settle_kohm
        return
    }
    set value [dict get $cell settle_kohm]
    foreach corner [dict keys $corners] {
        if {![dict exists $value $corner] || ![string is double -strict [dict get $value $corner]]
                || [dict get $value $corner] <= 0} {
            error "settle_kohm '$value' gives no resistance for $corner"
        }
    }
    set settle_kohm $value
}

# time settings of one grid point, in ns; fineness divides the step
proc char::window {corner slew load {fineness 1}} {
    variable margin_ns
    variable settle_kohm
    variable first_edge_ns
    variable steps_per_window
    variable steps_per_edge
    variable edge_ns
    variable default_settle_kohm
    set ramp [expr {$slew / 0.6}]
    set tail [expr {[dict get $settle_kohm $corner] * $load}]
    set span [expr {$ramp + [dict get $margin_ns $corner] + $tail}]
    # the step is that of a cell with the default resistance, so that a
    # cell's own resistance lengthens its windows and not its step
    set usual [expr {[dict get $default_settle_kohm $corner] * $load}]
    set usual_span [expr {$ramp + [dict get $margin_ns $corner] + $usual}]
    set step [expr {min($usual_span / $steps_per_window, ($edge_ns + $usual) / $steps_per_edge) / $fineness}]
    set t1 $first_edge_ns
    set t2 [expr {$t1 + $span}]
    set end [expr {$t2 + $span}]
    return [dict create ramp $ramp t1 $t1 t2 $t2 end $end stop [expr {$end + 0.01}] step $step]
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
    set mid [expr {0.5 * $vdd}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]

    set lines [list "echo \"P $tag $i $j\"" "alter cload = ${load}p" "alter @v_$pin\[pwl\] = \[ $pwl \]"]
    dict for {side level} $state {
        lappend lines "alter @v_$side\[dc\] = [expr {$level ? $vdd : 0}]"
    }
    lappend lines "tran [ns [dict get $w step]] [ns [dict get $w stop]] 0 [ns [dict get $w step]]"
    set names {}
    foreach {n edge inedge from to} [list 1 $first rise $t1 $t2 2 $second fall $t2 [dict get $w end]] {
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
    foreach {n at} [list 0 $t1 1 $t2 2 [dict get $w end]] {
        lappend lines "meas tran i$n find i(vvdd) at=[ns $at]"
        lappend names i$n
    }
    set values {}
    foreach name $names {
        append values " \$&$name"
    }
    lappend lines "echo \"R $tag $i $j$values\"" {*}$keep "destroy all"
    return $lines
}

variable char::measure_names {d1 s1 q1 v1 d2 s2 q2 v2 i0 i1 i2}

proc char::group_deck {cellname cell corner groupname netlist} {
    variable search_points
    variable slews
    variable loads
    set group [dict get $cell groups $groupname]
    set states [side_states $cell $group]
    if {[llength $states] == 0} {
        error "group $groupname has no side state that makes [dict get $group output] follow [dict get $group pin]"
    }
    set lines [deck_header $cellname $cell $corner $netlist "$cellname $groupname $corner, written by char/characterise.tcl" [dict get $group pin]]
    lappend lines "cload [dict get $group output] 0 1f" ".control" "set num_threads=1" "set rndseed=1" \
        "save v([string tolower [dict get $group pin]]) v([string tolower [dict get $group output]]) i(vvdd)"

    # search
    set count [llength $states]
    foreach point $search_points {
        for {set k 0} {$k < $count} {incr k} {
            set at [join $point _]
            lappend lines {*}[transient_lines $corner $group [lindex $states $k] $point $k 1 \
                [list "set d_${k}_${at}_1 = \$&d1" "set d_${k}_${at}_2 = \$&d2"]]
        }
    }

    # slowest states: k is flagged where no other state is slower
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "set f_$k = 0"
        foreach point $search_points {
            set at [join $point _]
            foreach edge {1 2} {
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
                lappend lines {*}[transient_lines $corner $group [lindex $states $k] [list $i $j] $k]
            }
        }
        lappend lines "end"
    }
    lappend lines "echo DONE" ".endc" ".end"
    return [dict create text [join $lines \n]\n states $states]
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

# transients of one side state at chosen points, for the step study and its
# test; with timed, ngspice prints its analysis time after each
proc char::points_deck {cellname cell corner groupname netlist points fineness {timed 0}} {
    set group [dict get $cell groups $groupname]
    set state [lindex [side_states $cell $group] 0]
    set lines [deck_header $cellname $cell $corner $netlist "$cellname $groupname $corner, step study" [dict get $group pin]]
    lappend lines "cload [dict get $group output] 0 1f" ".control" "set num_threads=1" "set rndseed=1" \
        "save v([string tolower [dict get $group pin]]) v([string tolower [dict get $group output]]) i(vvdd)"
    foreach point $points {
        lappend lines {*}[transient_lines $corner $group $state $point 0 $fineness]
        if {$timed} {
            lappend lines "rusage time"
        }
    }
    lappend lines "echo DONE" ".endc" ".end"
    return [join $lines \n]\n
}

# one two-edge transient of every side state of a group at any slew and load,
# between the grid's points; per state {d1 s1 d2 s2} in ns
proc char::probe {corner cellname groupname slew load folder} {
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
        set lines [deck_header $cellname $cell $corner $netlist "$cellname $groupname $corner, probe" [dict get $group pin]]
        lappend lines "cload [dict get $group output] 0 1f" ".control" "set num_threads=1" "set rndseed=1"
        set states [side_states $cell $group]
        set k 0
        foreach state $states {
            lappend lines {*}[transient_lines $corner $group $state {0 0} $k]
            incr k
        }
        lappend lines "echo DONE" ".endc" ".end"
        set output [run_spice $folder [join $lines \n]\n]
    } finally {
        lassign $saved slews loads
    }
    set parsed [parse_group_lines $output $where [llength $states]]
    set result {}
    foreach state $states entry $parsed {
        dict set result $state [lmap name {d1 s1 d2 s2} {expr {[dict get $entry $name] * 1e9}}]
    }
    return $result
}

# the R lines of a deck in state order, each a dict of the measure names
proc char::parse_group_lines {text where count} {
    variable measure_names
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
proc char::parse_points {text where} {
    variable measure_names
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

# the current step settings against a ten times finer step at the four
# corners of the grid: worst share of the bound, where, and the analysis time
# of the coarse run
proc char::step_check {cellname cell corner groupname netlist folder} {
    set corners [grid_corners]
    set runs {}
    set elapsed {}
    foreach fineness {1 10} {
        set deck [points_deck $cellname $cell $corner $groupname $netlist $corners $fineness 1]
        set output [run_spice [file join $folder x$fineness] $deck]
        set parsed [parse_points $output "$cellname $corner $groupname"]
        dict set runs $fineness [dict get $parsed results]
        dict set elapsed $fineness [lindex [dict get $parsed times] end]
    }
    lassign [step_error [dict get $runs 1] [dict get $runs 10]] worst where
    return [dict create worst $worst where $where seconds [dict get $elapsed 1]]
}

proc char::is_number {text} {
    return [string is double -strict $text]
}

# ngspice output of a group deck: every search line, a flag per state and the
# grid of every flagged state, or an error naming the point
proc char::parse_group {text where states} {
    variable measure_names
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
            set width [llength $measure_names]
            set fields [fields $line [expr {4 + $width}] $width $where $point]
            lassign $fields - k i j
            set values [lrange $fields 4 end]
            if {![string is integer -strict $k] || $k >= $count || $i >= [llength $slews] || $j >= [llength $loads]} {
                fail $where "garbled measurement line '$line'"
            }
            set entry {}
            foreach name $measure_names value $values {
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
    set expected [slowest_states $results $count]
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
proc char::slowest_states {results count} {
    variable search_points
    set slowest {}
    foreach point $search_points {
        foreach edge {d1 d2} {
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
proc char::group_tables {corner group parsed where} {
    variable slews
    variable loads
    set vdd [dict get [corner $corner] vdd]
    set results [dict get $parsed results]
    set slowest [dict get $parsed slowest]
    set first [expr {[dict get $group sense] eq "positive_unate" ? "rise" : "fall"}]
    set tables {}
    set source {}
    foreach n {1 2} edge [list $first [expr {$first eq "rise" ? "fall" : "rise"}]] {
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
    set point "before the first transient"
    set done 0
    set charge {}
    set leakage {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^P (\S+) (\d+)$} $line -> what k]} {
            set point "$what state $k"
            continue
        }
        check_line $line $where $point
        if {[regexp {^C } $line]} {
            lassign [fields $line 5 2 $where $point] - pin k rise fall
            if {$pin ni $inputs} {
                fail $where "$point: garbled measurement line '$line'"
            }
            dict set charge $pin $k [list [expr {-$rise / $vdd * 1e12}] [expr {$fall / $vdd * 1e12}]]
            continue
        }
        if {[regexp {^L } $line]} {
            lassign [fields $line 3 1 $where $point] - k power
            dict set leakage $k [expr {-$power * 1e12}]
            continue
        }
        if {$line eq "DONE"} {
            set done 1
        }
    }
    if {!$done} {
        fail $where "ngspice stopped early, $point"
    }
    set states [assignments $inputs]
    if {[dict size $leakage] != [llength $states]} {
        fail $where "leakage measured in [dict size $leakage] of [llength $states] input states"
    }
    set capacitance {}
    foreach pin $inputs {
        set expected [expr {1 << ([llength $inputs] - 1)}]
        if {![dict exists $charge $pin] || [dict size [dict get $charge $pin]] != $expected} {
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

    if {$groupname eq "pins"} {
        if {[catch {pins_deck $cellname $cell $corner $netlist} deck]} {
            fail $where $deck
        }
        if {[catch {run_spice $folder $deck} output]} {
            fail $where $output
        }
        set result [parse_pins $output $where $cell $vdd]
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
        set parsed [parse_group $output $where [dict get $deck states]]
        set result [dict merge [group_tables $corner $group $parsed $where] \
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
                    foreach group [concat pins [dict keys [dict get $cell groups]]] {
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
                puts [format "%s: first %.1f ps (slew %.1f), second %.1f ps (slew %.1f)" $state \
                    {*}[lmap value $values {expr {$value * 1e3}}]]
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
