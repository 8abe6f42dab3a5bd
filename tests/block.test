package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] block.test.[pid]]
set results [file join $root build block results ihp-sg13g2 apsis_adders base]
set final [file join $results 6_final.v]
set final_db [file join $results 6_final.odb]
set source [file join $root block apsis_adders.v]
set kit_lib [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

source [file join $root char verilog.tcl]
source [file join $root block slack.tcl]

proc read_text {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# exit status and output of the netlist check
proc check {source_path final_path} {
    set status [catch {exec env NETLIST_SOURCE=$source_path NETLIST_FINAL=$final_path \
        openroad -exit -no_init -no_splash [file join $::root block netlist_check.tcl] 2>@1} output]
    return [list $status $output]
}

source [file join $root tests listed.tcl]

proc patched {file patch} {
    file mkdir $::scratch
    set copy [file join $::scratch [file rootname [file tail $patch]].v]
    file copy -force $file $copy
    exec patch --no-backup-if-mismatch -s $copy -i $patch
    return $copy
}

# netlist check

# a copy of the routed database changed by an OpenROAD script
proc planted_db {script} {
    file mkdir $::scratch
    set copy [file join $::scratch [file rootname [file tail $script]].odb]
    exec env PLANTED_FROM=$::final_db PLANTED_TO=$copy openroad -exit -no_init -no_splash $script
    return $copy
}

test netlist-as-built {the routed database keeps every structural adder and the nets to its registers as written} -body {
    lassign [check $source $final_db] status output
    list $status [regexp -all {has its \d+ cells, \d+ inner nets and 26 boundary nets as written} $output] \
        [regexp -all {adder_synth \(u_synth\) is RTL and not compared} $output]
} -result {0 5 1}

test dont-touch-marked {the flow's synthesis stage marks the five structural adders that Yosys finds in the source} -body {
    set log [read_text [file join $root build block logs ihp-sg13g2 apsis_adders base 1_synth.log]]
    regexp -all -inline -line {^dont_touch: (\S+) \d+ cells \d+ nets$} $log
} -match glob -result {{dont_touch: u_famir *} u_famir {dont_touch: u_fa28 *} u_fa28 {dont_touch: u_fatg *} u_fatg {dont_touch: u_fapair *} u_fapair {dont_touch: u_kit *} u_kit}

test netlist-as-built-verilog {the final netlist, read by OpenROAD, passes as the database does} -body {
    lassign [check $source $final] status output
    list $status [regexp -all {has its \d+ cells, \d+ inner nets and 26 boundary nets as written} $output]
} -result {0 5}

test planted-famir_a3_on_fa4 {the routed database with pin A of bit 4 on a[3] fails the check} -body {
    lassign [check $source [planted_db [file join $cases famir_a3_on_fa4.tcl]]] status output
    list $status [regexp {adder_famir net a_famir\[4\]: connects u_famir.fa3/A, u_famir.fa4/A, u_famir_in.flop\[3\].ff/Q where the source has u_famir.fa4/A, u_famir_in.flop\[4\].ff/Q} $output]
} -result {1 1}

set planted {
    famir_fa3_fa28      {adder_famir u_famir.fa3: cell apsis_fa28_1 where the source has apsis_famir_1}
    famir_carry_buffer  {adder_famir net u_famir.c4: its pins u_famir.fa3/CO, u_famir.fa4/CI are split}
    kit_nand2_resized   {adder_kit u_kit.fa2.nc: cell sg13g2_nand2_2 where the source has sg13g2_nand2_1}
}
dict for {name message} $planted {
    test planted-$name "the final netlist with $name fails the check" -body {
        lassign [check $source [patched $final [file join $cases $name.patch]]] status output
        list $status [string first $message $output]
    } -match regexp -result {^1 [0-9]+$}
}

test final-missing {a missing final netlist fails} -body {
    check $source [file join $scratch none.v]
} -match glob -result {1 {netlist: * is missing*}}

test final-db-missing {a missing database fails} -body {
    check $source [file join $scratch none.odb]
} -match glob -result {1 {netlist: * is missing*}}

test final-db-truncated {a database cut off at half its length fails} -body {
    set copy [file join $scratch truncated.odb]
    set from [open $final_db rb]
    set to [open $copy wb]
    puts -nonewline $to [read $from [expr {[file size $final_db] / 2}]]
    close $from
    close $to
    check $source $copy
} -match glob -result {1 *}

test final-truncated {a final netlist cut off inside its module fails} -body {
    set text [read_text $final]
    set copy [file join $scratch truncated.v]
    write_text $copy [string range $text 0 [expr {[string length $text] / 2}]]
    check $source $copy
} -match glob -result {1 *}

test final-empty {an empty final netlist fails} -body {
    set copy [file join $scratch empty.v]
    write_text $copy ""
    check $source $copy
} -match glob -result {1 {*netlist: OpenROAD cannot read *empty.v*}}

test final-stray {a stray character in the final netlist fails} -body {
    set copy [file join $scratch stray.v]
    write_text $copy "`[read_text $final]"
    check $source $copy
} -match glob -result {1 {*netlist: OpenROAD cannot read *stray.v*}}

# Yosys reads .CI({c5}) as the net c5, so the check passes this source, which
# describes the design as built; the case is kept as a listed miss
listed_miss source-concatenation {a structural adder whose pin takes a concatenation fails} {
    lindex [check [patched $source [file join $cases source_concatenation.patch]] $final] 0
} 1

test source-rtl-only {a source without a structural adder fails} -body {
    check [file join $cases rtl_only.v] $final
} -match glob -result {1 {netlist: the source has no structural adder*}}

test source-garbled {a source that Yosys cannot read fails} -body {
    set copy [file join $scratch garbled.v]
    write_text $copy "[read_text $source]\nmodule\n"
    check $copy $final_db
} -match glob -result {1 {*netlist: Yosys cannot read *garbled.v*}}

test source-missing {a missing source fails} -body {
    check [file join $scratch none.v] $final
} -match glob -result {1 {netlist: * is missing*}}

# timing verdict

test slack-limits {setup and hold at ss fail just below zero, in either order, and tt is only reported} -body {
    list [slack_verdict ss 0.000 0.000] [slack_verdict ss -0.001 0.100] [slack_verdict ss 0.100 -0.001] \
        [slack_verdict tt -0.001 -0.001]
} -result {met violated violated reported}

test slack-garbled {a slack that is not a number fails} -body {
    slack_verdict ss INF? 0.1
} -returnCodes error -match glob -result {timing: slack 'INF?' at ss is not a number}

# figures of block/timing.tcl, against a second count and a hand calculation

proc report {corner} {
    read_text [file join $::root build block timing_$corner.txt]
}

proc counts {text} {
    set count [dict create]
    foreach {all master number} [regexp -all -inline -line {^cells (\S+)\s+(\d+)$} $text] {
        dict set count $master $number
    }
    if {[dict size $count] == 0} {
        error "the timing report holds no cell count"
    }
    return $count
}

# one stage of a path: input slew, output load, delay and both edges
proc stage {text instance input output} {
    set pattern "^\\s+(\\S+)\\s+\\S+\\s+\\S+\\s+(\[v^\]) $instance/$input \\(.*\\n\\s+(\\S+)\\s+\\S+\\s+(\\S+)\\s+\\S+\\s+(\[v^\]) $instance/$output \\("
    if {![regexp -line $pattern $text -> slew in_edge load delay out_edge]} {
        error "no stage $instance/$input to $output in the timing report"
    }
    return [list $slew $load $delay $in_edge $out_edge]
}

# bilinear interpolation, and linear extrapolation past the last index
proc interpolate {table slew load} {
    set index_1 [split [string map {" " ""} [join [verilog::attribute $table index_1] ,]] ,]
    set index_2 [split [string map {" " ""} [join [verilog::attribute $table index_2] ,]] ,]
    set rows {}
    foreach row [verilog::attribute $table values] {
        lappend rows [split [string map {" " ""} $row] ,]
    }
    set i [bracket $index_1 $slew]
    set j [bracket $index_2 $load]
    set x [expr {double($slew - [lindex $index_1 $i]) / ([lindex $index_1 $i+1] - [lindex $index_1 $i])}]
    set y [expr {double($load - [lindex $index_2 $j]) / ([lindex $index_2 $j+1] - [lindex $index_2 $j])}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]
    set v11 [lindex $rows $i+1 $j+1]
    expr {$v00 * (1 - $x) * (1 - $y) + $v01 * (1 - $x) * $y + $v10 * $x * (1 - $y) + $v11 * $x * $y}
}

proc bracket {index value} {
    set last [expr {[llength $index] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$value < [lindex $index $i+1]} break
    }
    return $i
}

# the slowest table of an arc over its when conditions, for the output edge
proc table_delay {library cellname output input sense edge slew load} {
    set cell [verilog::child $library cell $cellname]
    if {$cell eq ""} {
        error "no cell $cellname"
    }
    set delays {}
    foreach timing [verilog::children [verilog::child $cell pin $output] timing] {
        if {[verilog::attribute $timing related_pin] ne $input
            || [verilog::attribute $timing timing_sense] ne $sense} continue
        set table [lindex [verilog::children $timing [expr {$edge eq "^" ? "cell_rise" : "cell_fall"}]] 0]
        if {$table eq ""} {
            error "no delay table for $input to $output in $cellname"
        }
        lappend delays [interpolate $table $slew $load]
    }
    if {[llength $delays] == 0} {
        error "no $sense arc $input to $output in $cellname"
    }
    tcl::mathfunc::max {*}$delays
}

test bracket-order {the interpolation picks the interval around a value in either order of neighbours} -body {
    list [bracket {1 2 4 8} 1.5] [bracket {1 2 4 8} 5] [bracket {1 2 4 8} 9] [bracket {1 2 4 8} 0.5]
} -result {0 2 2 0}

test interpolate-hand {a value between grid points is the bilinear mean} -body {
    set table [list cell_rise {} {index_1 {{1, 2}} index_2 {{10, 20}} values {{1, 3} {5, 11}}} {}]
    lmap point {{1.5 15} {2 20} {3 20} {1 12}} {format %.3f [interpolate $table {*}$point]}
} -result {5.000 11.000 19.000 1.400}

test cell-count {the cell count of the timing report equals a count of the final netlist} -body {
    set netlist [read_text $final]
    set mismatch {}
    dict for {master number} [counts [report ss]] {
        if {[string match sg13g2_fill_* $master]} continue
        set found [regexp -all -line "^ $master \\S" $netlist]
        if {$found != $number} {
            lappend mismatch "$master $number $found"
        }
    }
    set mismatch
} -result {}

test utilisation {the design area and utilisation equal the sum of the cell areas over the core} -body {
    set text [report ss]
    if {![regexp -line {^Design area (\S+) um\^2 (\S+)% utilization} $text -> area percent]
        || ![regexp -line {core (\S+) um by (\S+) um} $text -> width height]} {
        error "the timing report holds no design or core area"
    }
    set sizes [dict create]
    set lefs [concat [list [file join $env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_stdcell.lef]] \
        [glob [file join $root build lef *.lef]]]
    foreach lef $lefs {
        set macro ""
        foreach line [split [read_text $lef] \n] {
            regexp {^\s*MACRO (\S+)} $line -> macro
            if {[regexp {^\s*SIZE (\S+) BY (\S+) ;} $line -> x y]} {
                dict set sizes $macro [expr {$x * $y}]
            }
        }
    }
    set sum 0.0
    dict for {master number} [counts $text] {
        if {[string match sg13g2_fill_* $master]} continue
        set sum [expr {$sum + $number * [dict get $sizes $master]}]
    }
    list [expr {abs($sum - $area) <= 1.0}] [expr {round(100.0 * $sum / ($width * $height)) == $percent}]
} -result {1 1}

set slow_kit [verilog::read_liberty [file join $kit_lib sg13g2_stdcell_slow_1p08V_125C.lib]]
set slow_apsis [verilog::read_liberty [file join $root build liberty apsis_carry_slow_1p08V_125C.lib]]

# the other edge's table lies more than 10% away, so a swapped edge would show
foreach {name library instance cellname input output sense} {
    kit_carry   slow_kit   u_kit.fa3.nc    sg13g2_nand2_1 B  Y negative_unate
    famir_sum   slow_apsis u_famir.fa7     apsis_famir_1  CI S positive_unate
} {
    test stage-$name "STA's delay of $instance $input to $output at ss is the Liberty table at its slew and load" -body {
        lassign [stage [report ss] $instance $input $output] slew load delay in_edge out_edge
        set other [expr {$out_edge eq "^" ? "v" : "^"}]
        set hand [table_delay [set $library] $cellname $output $input $sense $out_edge $slew $load]
        set wrong [table_delay [set $library] $cellname $output $input $sense $other $slew $load]
        list [expr {abs($delay - $hand) <= 0.05 * $hand}] [expr {abs($delay - $wrong) > 0.1 * $delay}]
    } -result {1 1}
}

test slack-sum {each corner's slack is the capture edge at its period, less setup and arrival} -body {
    set result {}
    foreach {corner period} {ss 3.100 tt 2.000} {
        set text [report $corner]
        set start [string first "path adder_famir $corner" $text]
        set path [string range $text $start [expr {[string first "slack (" $text $start] + 6}]]
        set figures [dict create]
        set after 0
        foreach line [split $path \n] {
            if {[regexp {^\s+(\S+)\s+data arrival time$} $line -> value] && !$after} {
                dict set figures arrival $value
                set after 1
                continue
            }
            if {!$after} continue
            foreach {key label} {
                edge {clock core_clock (rise edge)} latency {clock network delay (propagated)}
                crpr {clock reconvergence pessimism} setup {library setup time} slack {slack (}
            } {
                if {[string first $label $line] >= 0 && ![dict exists $figures $key]} {
                    dict set figures $key [lindex $line 0]
                }
            }
        }
        if {[dict size $figures] != 6} {
            error "the adder_famir path at $corner lacks a figure ([dict keys $figures])"
        }
        dict with figures {}
        lappend result $corner $edge [expr {abs($edge + $latency + $crpr + $setup - $arrival - $slack) <= 0.002}]
    }
    set result
} -result {ss 3.100 1 tt 2.000 1}

file delete -force $scratch
exit [expr {[suite_summary block.test] > 0}]
