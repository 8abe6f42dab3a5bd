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

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "elmore.test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
