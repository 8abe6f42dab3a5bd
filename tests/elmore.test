package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model elmore.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Example 7.4
test equal-sizing {six equal nodes sum to 21 RC} -body {
    near [elmore::sum {1 1 1 1 1 1} {1 1 1 1 1 1}] 21.0 0.005
} -result 1

test equal-sizing-ns {six nodes of 20 kOhm and 20 fF give 5.80 ns} -body {
    format %.2f [expr {[elmore::delay {20e3 20e3 20e3 20e3 20e3 20e3} {20e-15 20e-15 20e-15 20e-15 20e-15 20e-15}] * 1e9}]
} -result 5.80

test progressive-k12 {k = 1.2 sums to 16.05 RC} -body {
    near [elmore::rc 6 1.2] 16.05 0.005
} -result 1

test progressive-k15 {k = 1.5 sums to 12.53 RC} -body {
    near [elmore::rc 6 1.5] 12.53 0.005
} -result 1

# (1 + 2k + 3k^2 + 4k^3 + 5k^4 + 6k^5) / k^5 at k = 1.2, summed here term by term
test progressive-closed-form {the sum for k = 1.2 equals the text's closed form} -body {
    set k 1.2
    set closed [expr {(1 + 2*$k + 3*$k**2 + 4*$k**3 + 5*$k**4 + 6*$k**5) / $k**5}]
    near [elmore::rc 6 $k] $closed 1e-9
} -result 1

test area-k12 {the chain of k = 1.2 takes 9.93 minimum devices} -body {
    format %.2f [elmore::area 6 1.2]
} -result 9.93

test area-k15 {the chain of k = 1.5 takes 20.78 minimum devices} -body {
    format %.2f [elmore::area 6 1.5]
} -result 20.78

test gains {the table's gains are 23.6% and 40.3%, beside the text's 20% and 40%} -body {
    lmap row [lrange [elmore::example_rows] 1 end] {
        list [format %.1f [lindex $row 2]] [lindex $row 3]
    }
} -result {{23.6 20} {40.3 40}}

test one-node {a chain of one node is R1 C1} -body {
    elmore::sum {3.0} {5.0}
} -result 15.0

# hand sums: 2*7 + 5*(2+3) = 39 and 5*3 + 7*(3+2) = 50
test order-forward {R 2 3 with C 7 5 sums to 39} -body {
    elmore::sum {2 3} {7 5}
} -result 39.0

test order-reversed {the same R and C reversed sum to 50} -body {
    elmore::sum {3 2} {5 7}
} -result 50.0

test printed {the printed table holds the three rows of the example} -body {
    set lines [split [exec tclsh [file join $root model elmore.tcl]] \n]
    lmap line [lrange $lines 2 end] {regexp -all -inline {[0-9.]+%?} $line}
} -result {{21.00 6.00 1.00 5.80} {1.2 16.05 23.6% 20% 9.93 1.65 4.43} {1.5 12.53 40.3% 40% 20.78 3.46 3.46}}

# inputs that must fail, naming the node
test negative-r {a negative R fails, naming its node} -body {
    elmore::sum {1 -1 1} {1 1 1}
} -returnCodes error -result {elmore: node 2 has a negative R (-1)}

test missing-c {a missing C fails, naming its node} -body {
    elmore::sum {1 1 1} {1 {} 1}
} -returnCodes error -result {elmore: node 2 has no C}

test unequal-lengths {three R with two C fail, naming node 3} -body {
    elmore::sum {1 1 1} {1 1}
} -returnCodes error -result {elmore: node 3 has an R and no C (3 R, 2 C)}

test unequal-lengths-reversed {two R with three C fail, naming node 3} -body {
    elmore::sum {1 1} {1 1 1}
} -returnCodes error -result {elmore: node 3 has a C and no R (2 R, 3 C)}

test garbled-r {an R that is not a number fails, naming its node} -body {
    elmore::sum {1 1 x20k} {1 1 1}
} -returnCodes error -result {elmore: R of node 3 is "x20k", not a number}

test k-not-number {a k that is not a number fails} -body {
    elmore::rc 6 1,2
} -returnCodes error -result {elmore: k is "1,2", not a number}

test no-node {an empty chain fails} -body {
    elmore::sum {} {}
} -returnCodes error -result {elmore: the chain has no node}

# bench elmore's post script, on stored ngspice outputs of bench/elmore.sp
source [file join $root bench elmore_post.tcl]
set post [file join $root bench elmore_post.tcl]
set cases [file join $root tests cases elmore]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] elmore.test.[pid]]
file mkdir $scratch

proc stored {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# a stored output with measurements' values replaced, each line removed
# where its value is empty
proc edited {name args} {
    set text [stored $name]
    foreach {measurement value} $args {
        set line [expr {$value eq "" ? "" : "$measurement = $value"}]
        if {[regsub -line "^$measurement\\s+=.*\$" $text $line text] != 1} {
            error "$name has no line for $measurement"
        }
    }
    return $text
}

proc written {text} {
    set path [file join $::scratch run.log]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# exit status and output of the post script; exec's own note on a
# non-zero exit is dropped
proc post_run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

proc printed {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc rounded {figures names digits} {
    lmap name $names {format %.${digits}f [dict get $figures $name]}
}

# hand.txt: 2 kOhm um, 0.9 fF/um for an off NMOS drain, 1.2 for one side of
# an on NMOS, 0.75 for a PMOS drain and 2.0 for a gate, and nodes of 2.4,
# 4.8, 4.2, 3.6 and 3.0 fF at 1.2 V. R: 2/1.62 + 2/1.16 = 2.958706,
# 2/0.82 = 2.439024, 2/0.59 = 3.389831, 2/0.42 = 4.761905, 2/0.30 = 6.666667.
# Path sums 2.958706, 5.397730, 8.787561, 13.549465, 20.216132 kOhm; the sum
# 2.4 x 2.958706 + 4.8 x 5.397730 + 4.2 x 8.787561 + 3.6 x 13.549465
# + 3.0 x 20.216132 = 179.3442 ps, times 0.69 = 123.7475 ps; 250 ps of
# ngspice over it is 2.0202.
test post-hand-delay {the model's delay and the ratio equal the hand calculation} -body {
    lassign [post_run tclsh $post [file join $cases hand.txt]] status output
    set figures [printed $output]
    list $status [rounded $figures {model_ps ci_n3_ps ci_co3_ps} 3] [rounded $figures {mcc_ratio} 4]
} -result {0 {123.748 250.000 350.000} 2.0202}

test post-hand-example {Example 7.4's sums are printed from the model's arithmetic} -body {
    rounded [printed [lindex [post_run tclsh $post [file join $cases hand.txt]] 1]] {equal_rc k12_rc k15_rc} 2
} -result {21.00 16.05 12.53}

test post-hand-rc {each node's R and measured C equal the hand values} -body {
    set figures [printed [lindex [post_run tclsh $post [file join $cases hand.txt]] 1]]
    list [rounded $figures {r_ni_kohm r_n0_kohm r_n1_kohm r_n2_kohm r_n3_kohm} 4] \
        [rounded $figures {c_ni_ff c_n0_ff c_n1_ff c_n2_ff c_n3_ff} 3]
} -result {{2.9587 2.4390 3.3898 4.7619 6.6667} {2.400 4.800 4.200 3.600 3.000}}

# NI: 1.2 x 1.16 + 1.2 x 0.82 + 0.75 x 0.30 = 2.601; N0: 1.2 x (0.82 + 0.59)
# + 0.9 x 0.82 + 0.75 x (0.30 + 0.15) + 2.0 x (0.30 + 0.62) = 4.6075, and so
# on down to N3: 1.2 x 0.30 + 0.9 x 0.30 + 0.3375 + 1.84 = 2.8075
test post-hand-sum {each node's device-figure sum equals the hand sum} -body {
    rounded [printed [lindex [post_run tclsh $post [file join $cases hand.txt]] 1]] \
        {c_sum_ni_ff c_sum_n0_ff c_sum_n1_ff c_sum_n2_ff c_sum_n3_ff} 4
} -result {2.6010 4.6075 3.9205 3.4195 2.8075}

test post-signoff-dir {without an argument the post reads run.log in SIGNOFF_DIR} -body {
    written [stored hand.txt]
    lassign [post_run env SIGNOFF_DIR=$scratch tclsh $post] status output
    list $status [rounded [printed $output] {mcc_ratio} 4]
} -result {0 2.0202}

# inputs that must fail
test post-no-log {a missing output fails, naming it} -body {
    post_run tclsh $post [file join $scratch none.log]
} -match glob -result {1 {elmore: ngspice output */none.log not found*}}

test post-no-dir {no argument and no SIGNOFF_DIR fails} -body {
    post_run env -u SIGNOFF_DIR tclsh $post
} -result {1 {elmore: SIGNOFF_DIR is not set and no log is given}}

test post-missing {a missing measurement fails before any figure, naming it} -body {
    post_run tclsh $post [written [edited hand.txt q_n2 ""]]
} -match glob -result {1 {elmore: the run: no q_n2 in the ngspice output*}}

test post-failed {a measurement that ngspice reports failed fails, naming it} -body {
    post_run tclsh $post [written [edited hand.txt ci_n3 failed]]
} -match glob -result {1 {elmore: the run: ci_n3 is failed, not a number*}}

test post-garbled {a garbled number fails, naming it} -body {
    post_run tclsh $post [written [edited hand.txt r_mean 2.0e+03x]]
} -match glob -result {1 {elmore: the run: r_mean is 2.0e+03x, not a number*}}

test post-zero-resistance {an on-resistance of 0 fails} -body {
    post_run tclsh $post [written [edited hand.txt r_mean 0]]
} -match glob -result {1 {elmore: r_mean is 0, not above 0*}}

test post-small-resistance {an on-resistance just above 0 passes} -body {
    lindex [post_run tclsh $post [written [edited hand.txt r_mean 1e-9]]] 0
} -result 0

test post-negative-delay {a negative delay fails} -body {
    post_run tclsh $post [written [edited hand.txt ci_n3 -1e-12]]
} -match glob -result {1 {elmore: ci_n3 is -1e-12, not above 0*}}

# limits of the run
test post-precharge-low {a node just below 90% of the supply when CLK falls fails, naming it} -body {
    lindex [mcc_elmore::evaluate [edited hand.txt pre_n2 1.0799]] 1
} -result {{N2 is 1.080 V when CLK falls, below 90% of the supply}}

test post-precharge-inside {a node just above 90% of the supply passes} -body {
    lindex [mcc_elmore::evaluate [edited hand.txt pre_n2 1.0801]] 1
} -result {}

# N3's sum is 2.8075 fF: 1.601 times is 4.494808 fF, 5.393769 fC at 1.2 V
test post-sum-high {a node just above 1.6 times its device-figure sum fails} -body {
    lindex [mcc_elmore::evaluate [edited hand.txt q_n3 -5.393769e-15]] 1
} -result {{N3 is 4.495 fF, 1.601 times the 2.808 fF of its device figures, outside 0.8 to 1.6}}

test post-sum-high-inside {a node just below 1.6 times its sum passes} -body {
    lindex [mcc_elmore::evaluate [edited hand.txt q_n3 -5.387031e-15]] 1
} -result {}

# NI's sum is 2.601 fF: 0.799 times is 2.078199 fF, 2.493839 fC at 1.2 V
test post-sum-low {a node just below 0.8 times its device-figure sum fails} -body {
    lindex [mcc_elmore::evaluate [edited hand.txt q_ni -2.493839e-15]] 1
} -result {{NI is 2.078 fF, 0.799 times the 2.601 fF of its device figures, outside 0.8 to 1.6}}

test post-sum-low-inside {a node just above 0.8 times its sum passes} -body {
    lindex [mcc_elmore::evaluate [edited hand.txt q_ni -2.500081e-15]] 1
} -result {}

test post-two-failures {two nodes outside their sums are both named, in node order} -body {
    lindex [mcc_elmore::evaluate [edited hand.txt q_n3 -7.2e-15 q_n0 -1.2e-15]] 1
} -result {{N0 is 1.000 fF, 0.217 times the 4.607 fF of its device figures, outside 0.8 to 1.6} {N3 is 6.000 fF, 2.137 times the 2.808 fF of its device figures, outside 0.8 to 1.6}}

test post-failure-exit {a run outside a limit prints its figures and exits with 1} -body {
    lassign [post_run tclsh $post [written [edited hand.txt pre_n0 0.5]]] status output
    list $status [dict exists [printed $output] c_n0_ff] [lindex [split $output \n] end]
} -result {1 1 {elmore: N0 is 0.500 V when CLK falls, below 90% of the supply}}

# second calculation on the schematic's own output at tt: each measured C
# lies 1.01 to 1.10 times the sum of its device figures, and the model with
# the sums gives doc/manchester.rst's 139.0 ps
test post-schematic-agreement {the schematic's node capacitances agree with their device-figure sums} -body {
    lassign [mcc_elmore::evaluate [stored schematic_tt.txt]] figures failures
    set ratios [lmap node {ni n0 n1 n2 n3} {
        format %.2f [expr {[dict get $figures c_${node}_ff] / [dict get $figures c_sum_${node}_ff]}]
    }]
    list $failures $ratios [rounded $figures {model_sum_ps model_ps ci_n3_ps} 1] [rounded $figures {mcc_ratio} 3]
} -result {{} {1.01 1.06 1.07 1.08 1.10} {139.0 150.2 286.6} 1.908}

test post-schematic-doubled {the schematic's N1 charge doubled fails the second calculation} -body {
    lindex [mcc_elmore::evaluate [edited schematic_tt.txt q_n1 -10.14014e-15]] 1
} -result {{N1 is 8.450 fF, 2.144 times the 3.941 fF of its device figures, outside 0.8 to 1.6}}

test post-schematic-halved {the schematic's N1 charge halved fails the second calculation} -body {
    lindex [mcc_elmore::evaluate [edited schematic_tt.txt q_n1 -2.535035e-15]] 1
} -result {{N1 is 2.113 fF, 0.536 times the 3.941 fF of its device figures, outside 0.8 to 1.6}}

file delete -force $scratch

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "elmore.test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
