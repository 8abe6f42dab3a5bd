#!/usr/bin/env tclsh
# usage: tclsh block/ripple.tcl prepare CORNER
#        tclsh block/ripple.tcl run CORNER ADDER EDGE (or CORNER/ADDER_EDGE)
#        tclsh block/ripple.tcl report CORNER
#        tclsh block/ripple.tcl stages CORNER
#        tclsh block/ripple.tcl study CORNER ADDER EDGE STEP_PS

source [file join [file dirname [file dirname [file normalize [info script]]]] char characterise.tcl]
source [file join $char::root bench patterns.tcl]

namespace eval ripple {
    # the measured path of every structural adder; adder_kit's runs through
    # the nand of A and B, where the pattern generates the bit-0 carry
    variable adders {
        adder_famir  {registers u_famir_in start u_famir.fa0/A via {} end u_famir.fa7/S}
        adder_fa28   {registers u_fa28_in start u_fa28.fa0/A via {} end u_fa28.fa7/S}
        adder_fatg   {registers u_fatg_in start u_fatg.fa0/A via {} end u_fatg.fa7/S}
        adder_fapair {registers u_fapair_in start u_fapair.fa0/A via {} end u_fapair.fa7/S}
        adder_kit    {registers u_kit_in start u_kit.fa0.ng/A via {u_kit.fa0.nc/Y} end u_kit.fa7.xs/X}
    }

    # the input ramp starts at ramp_ns; the window is the ramp, then window_factor
    # times STA's path; the step is the one of the study in doc/ripple.rst
    variable ramp_ns 0.1
    variable window_factor 2.0
    variable window_margin_ns 0.5
    variable step_ps 5.0

    # a miss: more than 5% and more than 2 ps from the measurement
    variable miss_fraction 0.05
    variable miss_ps 2.0
}

proc ripple::fail {message} {
    error "ripple: $message"
}

# input registers of an adder hold {ci, b, a}: a[i] in flop i, b[i] in
# flop 8 + i and ci in flop 16; A0 is left free to switch
proc ripple::register_values {pattern} {
    set values [dict create]
    foreach key {a b} offset {0 8} {
        set word [dict get $pattern $key]
        for {set bit 0} {$bit < 8} {incr bit} {
            if {$key eq "a" && $bit == 0} continue
            dict set values [expr {$offset + $bit}] [string index $word end-$bit]
        }
    }
    dict set values 16 [dict get $pattern ci]
    return $values
}

# the platform's copy of the kit's Liberty, as the block's flow and STA read it
proc ripple::libraries {corner} {
    set c [char::corner $corner]
    return [list [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib [dict get $c kit].lib] \
        [file join $char::root build liberty [dict get $c library].lib]]
}

proc ripple::kit_cdl {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
}

# the drawn cells as cells.mk lists them; cells.tcl also holds rows of cells
# that are not drawn yet, which have no extracted netlist
proc ripple::library_cells {{path {}}} {
    if {$path eq {}} {
        set path [file join $char::root cells.mk]
    }
    set text [char::read_file $path "ripple: the list of drawn cells"]
    if {![regexp -line {^CELLS\s*:=\s*(.*)$} $text -> names] || [llength $names] == 0} {
        fail "$path has no CELLS := line naming the drawn cells"
    }
    set table [char::read_cells]
    foreach name $names {
        if {![dict exists $table $name]} {
            fail "$name of $path has no row in cells.tcl"
        }
    }
    return $names
}

# the .subckt line of every cell, which is all that write_path_spice reads
proc ripple::subckt_lines {path cells} {
    set lines {}
    set text [char::read_file [kit_cdl] "ripple: the kit's CDL"]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            lappend lines ".subckt $name [string trim $ports]" ".ends"
        }
    }
    foreach cell $cells {
        set netlist [file join $char::root build extracted $cell.spice]
        set text [char::read_file $netlist "ripple: extracted netlist"]
        if {![regexp -line -nocase {^\.subckt\s+\S+\s+.*$} $text line]} {
            fail "$netlist has no .subckt line"
        }
        lappend lines [string trim $line] ".ends"
    }
    char::write_file $path [join $lines \n]\n
}

proc ripple::prepare {corner directory} {
    variable adders
    set c [char::corner $corner]
    file delete -force $directory
    file mkdir $directory
    set subckt [file join $directory subckt_lines.sp]
    subckt_lines $subckt [library_cells]
    set request [list "set corner $corner" [list set root $char::root] [list set libraries [libraries $corner]] [list set subckt_lines $subckt] \
        [list set adders $adders] [list set pattern [register_values [patterns::chosen]]]]
    char::write_file [file join $directory request.tcl] [join $request \n]\n
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    char::write_file [file join $directory models.sp] ".lib $models [dict get $c section]\n"
}

proc ripple::run_sta {directory} {
    if {[catch {exec env RIPPLE_DIR=$directory openroad -exit -no_init -no_splash \
            [file join $char::root block ripple_sta.tcl] 2>@1} output]} {
        fail "STA failed:\n[join [lrange [split $output \n] end-15 end] \n]"
    }
    if {[regexp -line {^Error:.*$|\[ERROR [^\]]+\].*$} $output message]} {
        fail "STA: $message"
    }
}

# sta.txt: {path ADDER EDGE DELAY SLEW}, {stage ADDER EDGE INSTANCE CELL
# INPUT OUTPUT DELAY INPUT_EDGE OUTPUT_EDGE INPUT_SLEW OUTPUT_SLEW LOAD} and
# {side ADDER EDGE PIN VALUE}
proc ripple::read_sta {path} {
    set text [char::read_file $path "ripple: STA results"]
    set result [dict create]
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        if {[catch {lindex $line 0} kind]} {
            fail "$path line $number cannot be read"
        }
        switch -- $kind {
            path {
                if {[llength $line] != 5 || ![string is double -strict [lindex $line 3]] || ![string is double -strict [lindex $line 4]]} {
                    fail "$path line $number cannot be read: $line"
                }
                lassign $line kind adder edge delay slew
                dict set result $adder $edge sta $delay
                dict set result $adder $edge slew $slew
                dict set result $adder $edge stages {}
                dict set result $adder $edge sides {}
            }
            stage {
                if {[llength $line] != 13 || [lindex $line 8] ni {rise fall} || [lindex $line 9] ni {rise fall}} {
                    fail "$path line $number cannot be read: $line"
                }
                foreach value [concat [lindex $line 7] [lrange $line 10 12]] {
                    if {![string is double -strict $value]} {
                        fail "$path line $number cannot be read: $line"
                    }
                }
                lassign $line kind adder edge instance cell input output delay input_edge output_edge input_slew output_slew load
                if {![dict exists $result $adder $edge]} {
                    fail "$path line $number: a stage of $adder $edge before its path"
                }
                dict with result $adder $edge {
                    lappend stages [list $instance $cell $input $output $delay $input_edge $output_edge $input_slew $output_slew $load]
                }
            }
            side {
                if {[llength $line] != 5 || [lindex $line 4] ni {0 1 X}} {
                    fail "$path line $number cannot be read: $line"
                }
                lassign $line kind adder edge pin value
                if {![dict exists $result $adder $edge]} {
                    fail "$path line $number: a side input of $adder $edge before its path"
                }
                dict set result $adder $edge sides $pin $value
            }
            default {
                fail "$path line $number cannot be read: $line"
            }
        }
    }
    return $result
}

# (N-1) t_carry + t_sum: every cell's own delay on the path, at the slew and
# load of its place, as STA takes it from that cell's Liberty
proc ripple::liberty_sum {stages} {
    if {[llength $stages] == 0} {
        fail "a path without a stage"
    }
    set sum 0.0
    foreach stage $stages {
        set sum [expr {$sum + [lindex $stage 4]}]
    }
    return $sum
}

# the deck of write_path_spice from the start pin on: the clock and register
# stages cut, a ramp of STA's slew on the start pin, every constant input at
# the pattern's value, and the extracted netlists in place of the .subckt lines
proc ripple::edit_deck {text adder edge figures corner start end} {
    variable ramp_ns
    variable window_factor
    variable window_margin_ns
    variable step_ps
    set vdd [dict get [char::corner $corner] vdd]
    set lines [split $text \n]

    # stages kept: from the one that the start pin enters
    set kept {}
    set first ""
    foreach line $lines {
        if {[regexp {^xstage\d+ (\S+) .* (stage\d+)$} $line -> input stage]} {
            if {$input eq $start} {
                set first $stage
            }
            if {$first ne ""} {
                lappend kept $stage
            }
        }
    }
    if {$first eq ""} {
        fail "$adder $edge: the deck has no stage from $start"
    }

    set sides [dict get $figures sides]
    set masters {}
    set out {}
    set skip 0
    set source 0
    set current ""
    foreach line $lines {
        if {$source} {
            if {[string match +* $line]} continue
            set source 0
        }
        if {[regexp {^\.subckt (stage\d+) } $line -> stage]} {
            set current $stage
            set skip [expr {$stage ni $kept}]
        }
        if {$skip} {
            if {[string match .ends* $line]} {
                set skip 0
            }
            continue
        }
        if {[regexp {^xstage\d+ .* (stage\d+)$} $line -> stage] && $stage ni $kept} continue
        if {[regexp {^v1 clk 0 pwl\($} $line]} {
            set source 1
            continue
        }
        if {[string match .include*.subckt\" $line] || [string match .tran* $line] || [string match .print* $line]} continue
        if {[regexp {^(v\d+) (\S+) 0 ([-0-9.e+]+)$} $line -> name node value]} {
            if {[regexp {/VDD$} $node]} {
                if {abs($value - $vdd) > 1e-6} {
                    fail "$adder $edge: $node is at $value V, where $corner has $vdd V"
                }
            } elseif {![regexp {/VSS$} $node]} {
                if {![dict exists $sides $node]} {
                    fail "$adder $edge: STA gave no value for $node"
                }
                set level [dict get $sides $node]
                if {$level eq "X"} {
                    fail "$adder $edge: side input $node follows A0 under the pattern"
                }
                set line "$name $node 0 [format %.3f [expr {$level * $vdd}]]"
            }
        }
        if {[regexp {^x\S+ .* (\S+)$} $line -> master] && ![string match stage* $master] && $master ni $masters} {
            lappend masters $master
        }
        lappend out $line
    }

    # ramp, window and measurement, at the corner's temperature
    set slew_ns [dict get $figures slew]
    set ramp [expr {$slew_ns / 0.6}]
    lassign [expr {$edge eq "forward" ? [list 0 $vdd rise] : [list $vdd 0 fall]}] from to sense
    set stop [expr {$ramp_ns + $ramp + $window_factor * [dict get $figures sta] + $window_margin_ns}]
    set half [expr {$vdd / 2.0}]
    lappend out "vstart $start 0 pwl(0 $from ${ramp_ns}n $from [expr {$ramp_ns + $ramp}]n $to)" \
        ".temp [dict get [char::corner $corner] temp]" \
        ".tran ${step_ps}p ${stop}n 0 ${step_ps}p" \
        ".meas tran ripple trig v($start) val=$half $sense=1 targ v($end) val=$half $sense=1" \
        {*}[stage_measures [dict get $figures stages] $vdd] \
        ".control" "set num_threads=1" "set rndseed=1" "run" "quit" ".endc" ".end"
    return [list [join $out \n]\n $masters]
}

# each cell's delay between the 50% points of its pins and its output slew
# between 20% and 80%, on the edges that STA gives them
proc ripple::stage_measures {stages vdd} {
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set lines {}
    set k 0
    foreach stage $stages {
        lassign $stage instance cell input output delay input_edge output_edge
        set from [expr {$output_edge eq "rise" ? $low : $high}]
        set to [expr {$output_edge eq "rise" ? $high : $low}]
        lappend lines ".meas tran stage_delay_$k trig v($instance/$input) val=$half $input_edge=1 targ v($instance/$output) val=$half $output_edge=1" \
            ".meas tran stage_slew_$k trig v($instance/$output) val=$from $output_edge=1 targ v($instance/$output) val=$to $output_edge=1"
        incr k
    }
    return $lines
}

# the stage measurements in ns, one {delay slew} per stage
proc ripple::stage_measurements {output count where} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set pair {}
        foreach name [list stage_delay_$k stage_slew_$k] {
            if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]
                    || ([string match stage_slew_* $name] && $value <= 0)} {
                fail "$where: ngspice gave no $name"
            }
            lappend pair [expr {$value * 1e9}]
        }
        lappend values $pair
    }
    return $values
}

proc ripple::folder {corner} {
    return [file join $char::root build ripple $corner]
}

# STA, the decks of write_path_spice, and each deck edited into its own folder
proc ripple::prepare_corner {corner} {
    variable adders
    set directory [folder $corner]
    prepare $corner $directory
    run_sta $directory
    set sta [read_sta [file join $directory sta.txt]]
    set cells [library_cells]
    set edited {}
    set kit {}
    dict for {adder path} $adders {
        foreach edge {forward back} {
            if {![dict exists $sta $adder $edge]} {
                fail "STA gave no path of $adder on the $edge edge"
            }
            set deck [file join $directory ${adder}_${edge}_1.sp]
            set text [char::read_file $deck "ripple: deck of $adder $edge"]
            lassign [edit_deck $text $adder $edge [dict get $sta $adder $edge] $corner \
                [dict get $path start] [dict get $path end]] text masters
            foreach master $masters {
                if {$master ni $cells && $master ni $kit} {
                    lappend kit $master
                }
            }
            dict set edited $adder $edge [list $text $masters]
        }
    }

    # the kit's cells extracted as the library's are, by signoff
    set missing [lmap master $kit {
        expr {[file exists [file join $char::root build extracted $master.spice]] ? [continue] : $master}
    }]
    if {[llength $missing] > 0} {
        if {[catch {exec sh -c "cd '$char::root' && signoff extract signoff/apsis_carry.toml [join $missing]" 2>@1} output]} {
            fail "signoff extract failed on [join $missing {, }]:\n$output"
        }
    }
    set ports [dict create]
    foreach line [split [char::read_file [file join $directory subckt_lines.sp] "ripple: .subckt lines"] \n] {
        if {[regexp {^\.subckt (\S+) (.*)$} $line -> name list]} {
            dict set ports $name $list
        }
    }

    dict for {adder edges} $edited {
        dict for {edge entry} $edges {
            lassign $entry text masters
            set includes {}
            foreach master $masters {
                set netlist [file join $char::root build extracted $master.spice]
                set netlist_text [char::read_file $netlist "ripple: extracted netlist"]
                if {![regexp -line -nocase "^\\.subckt $master (.*)\$" $netlist_text -> list]
                    || [string trim $list] ne [dict get $ports $master]} {
                    fail "$netlist has other ports than the .subckt line that write_path_spice read"
                }
                lappend includes ".include $netlist"
            }
            set models ".include \"[file join $directory models.sp]\""
            if {[string first $models $text] < 0} {
                fail "the deck of $adder $edge includes no models.sp"
            }
            set text [string map [list $models "$models\n[join $includes \n]"] $text]
            set run [file join $directory ${adder}_$edge]
            file mkdir $run
            char::write_file [file join $run deck.sp] $text
        }
    }
    puts "ripple $corner: [dict size $edited] adders, decks in $directory"
}

# the measured ripple in ns from ngspice's output
proc ripple::measurement {output where} {
    if {![regexp -line {^ripple\s*=\s*(\S+)} $output -> value] || ![string is double -strict $value]} {
        fail "$where: ngspice gave no ripple measurement"
    }
    if {$value <= 0} {
        fail "$where: the measured ripple is $value s"
    }
    return [expr {$value * 1e9}]
}

proc ripple::run_deck {corner adder edge} {
    set run [file join [folder $corner] ${adder}_$edge]
    set deck [file join $run deck.sp]
    set text [char::read_file $deck "ripple: deck of $adder $edge"]
    if {[catch {char::run_spice $run $text} output]} {
        fail "$corner $adder $edge: $output"
    }
    set value [measurement $output "$corner $adder $edge"]
    set sta [read_sta [file join [folder $corner] sta.txt]]
    if {![dict exists $sta $adder $edge]} {
        fail "STA gave no path of $adder on the $edge edge at $corner"
    }
    set count [llength [dict get $sta $adder $edge stages]]
    if {[regexp -all -line {^\.meas tran stage_delay_\d+ } $text] != $count} {
        fail "$corner $adder $edge: the deck does not measure each of the $count stages of STA's path"
    }
    set stages [stage_measurements $output $count "$corner $adder $edge"]
    char::write_file [file join $run stages.txt] [join $stages \n]\n
    char::write_file [file join $run result.txt] "$value\n"
}

# one deck at another maximum step, in a folder of its own
proc ripple::study {corner adder edge step_ps} {
    set deck [file join [folder $corner] ${adder}_$edge deck.sp]
    set text [char::read_file $deck "ripple: deck of $adder $edge"]
    if {![regexp -line {^\.tran (\S+) (\S+) 0 (\S+)$} $text line]} {
        fail "$deck has no .tran line"
    }
    lassign $line command step stop start maximum
    set text [string map [list $line ".tran ${step_ps}p $stop 0 ${step_ps}p"] $text]
    set run [file join [folder $corner] study ${adder}_${edge}_$step_ps]
    set started [clock milliseconds]
    if {[catch {char::run_spice $run $text} output]} {
        fail "$corner $adder $edge at $step_ps ps: $output"
    }
    set value [measurement $output "$corner $adder $edge at $step_ps ps"]
    puts [format "study %s %s %s step %s ps: ripple %.2f ps in %.1f s" $corner $adder $edge $step_ps \
        [expr {$value * 1e3}] [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# figures in ps and every miss of the Liberty sum or STA against ngspice
proc ripple::misses {rows} {
    variable miss_fraction
    variable miss_ps
    set found {}
    foreach row $rows {
        lassign $row corner adder edge measured liberty sta
        foreach name {liberty sta} value [list $liberty $sta] {
            set difference [expr {$value - $measured}]
            if {abs($difference) > $miss_ps && abs($difference) > $miss_fraction * $measured} {
                lappend found [list $corner $adder $edge $name $difference [expr {100.0 * $difference / $measured}]]
            }
        }
    }
    return $found
}

proc ripple::largest {misses} {
    set largest ""
    foreach miss $misses {
        if {$largest eq "" || abs([lindex $miss 4]) > abs([lindex $largest 4])} {
            set largest $miss
        }
    }
    return $largest
}

# STA's figures of every adder and edge, as adder, edge, figures
proc ripple::paths {corner} {
    variable adders
    set sta [read_sta [file join [folder $corner] sta.txt]]
    set paths {}
    dict for {adder path} $adders {
        foreach edge {forward back} {
            if {![dict exists $sta $adder $edge]} {
                fail "STA gave no path of $adder on the $edge edge at $corner"
            }
            lappend paths $adder $edge [dict get $sta $adder $edge]
        }
    }
    return $paths
}

proc ripple::rows {corner} {
    set directory [folder $corner]
    set rows {}
    foreach {adder edge figures} [paths $corner] {
        set result [file join $directory ${adder}_$edge result.txt]
        set value [string trim [char::read_file $result "ripple: result of $adder $edge"]]
        if {![string is double -strict $value]} {
            fail "$result holds '$value'"
        }
        lappend rows [list $corner $adder $edge [expr {$value * 1e3}] \
            [expr {[liberty_sum [dict get $figures stages]] * 1e3}] [expr {[dict get $figures sta] * 1e3}]]
    }
    return $rows
}

proc ripple::report {rows} {
    set lines [list [format "%-6s %-13s %-8s %9s %9s %9s" corner adder edge ngspice liberty sta] \
        [format "%-6s %-13s %-8s %9s %9s %9s" "" "" "" (ps) (ps) (ps)]]
    foreach row $rows {
        lassign $row corner adder edge measured liberty sta
        lappend lines [format "%-6s %-13s %-8s %9.1f %9.1f %9.1f" $corner $adder $edge $measured $liberty $sta]
    }
    set misses [misses $rows]
    foreach miss $misses {
        lassign $miss corner adder edge name difference percent
        lappend lines [format "miss %s %s %s: %s %+.1f ps (%+.1f%%)" $corner $adder $edge $name $difference $percent]
    }
    if {[llength $misses] == 0} {
        lappend lines "no miss"
    } else {
        lassign [largest $misses] corner adder edge name difference percent
        lappend lines [format "largest miss %s %s %s: %s %+.1f ps (%+.1f%%)" $corner $adder $edge $name $difference $percent]
    }
    return [join $lines \n]
}

# every stage of every path beside STA's arc: STA's input slew, load,
# delay and output slew, ngspice's delay and output slew, and the difference
proc ripple::stage_rows {corner} {
    set directory [folder $corner]
    set rows {}
    foreach {adder edge figures} [paths $corner] {
        set stages [dict get $figures stages]
        set file [file join $directory ${adder}_$edge stages.txt]
        set measured [split [string trim [char::read_file $file "ripple: stages of $adder $edge"]] \n]
        if {[llength $measured] != [llength $stages]} {
            fail "$file holds [llength $measured] stages, STA's path [llength $stages]"
        }
        foreach stage $stages pair $measured {
            if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]] || ![string is double -strict [lindex $pair 1]]} {
                fail "$file holds '$pair'"
            }
            lassign $stage instance cell input output delay input_edge output_edge input_slew output_slew load
            lappend rows [list $corner $adder $edge $instance $cell "$input $input_edge" "$output $output_edge" \
                [expr {$load * 1e3}] [expr {$input_slew * 1e3}] [expr {$delay * 1e3}] [expr {$output_slew * 1e3}] \
                [expr {[lindex $pair 0] * 1e3}] [expr {[lindex $pair 1] * 1e3}]]
        }
    }
    return $rows
}

proc ripple::stage_report {rows} {
    set format "%-6s %-13s %-8s %-16s %-15s %-9s %-10s %7s %7s %8s %8s %8s %8s %7s"
    set lines [list [format $format corner adder edge instance cell input output load slew delay slew delay slew short] \
        [format $format "" "" "" "" "" "" "" (fF) (ps) "STA ps" "STA ps" "spice" "spice" (ps)]]
    foreach row $rows {
        lassign $row corner adder edge instance cell input output load input_slew delay output_slew measured measured_slew
        lappend lines [format "%-6s %-13s %-8s %-16s %-15s %-9s %-10s %7.2f %7.1f %8.1f %8.1f %8.1f %8.1f %7.1f" \
            $corner $adder $edge $instance $cell $input $output $load $input_slew $delay $output_slew $measured $measured_slew \
            [expr {$measured - $delay}]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign $argv command corner adder edge
        switch -- $command {
            prepare { ripple::prepare_corner $corner }
            run {
                regexp {^(\w+)/(\w+)_(forward|back)$} $corner -> corner adder edge
                ripple::run_deck $corner $adder $edge
            }
            report { puts [ripple::report [ripple::rows $corner]] }
            stages { puts [ripple::stage_report [ripple::stage_rows $corner]] }
            study { ripple::study $corner $adder $edge [lindex $argv 4] }
            default { error "usage: ripple.tcl prepare CORNER | run CORNER ADDER EDGE | report CORNER | stages CORNER | study CORNER ADDER EDGE STEP_PS" }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
