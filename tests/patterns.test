package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench patterns.tcl]

test patterns-count {the rule of Example 7.1 allows 128 patterns on 8 bits} -body {
    llength [patterns::enumerate]
} -result 128

test patterns-chosen {the chosen pattern is among them} -body {
    list [patterns::chosen] [expr {[lsearch -exact [patterns::enumerate] [patterns::chosen]] >= 0}]
} -result {{a 00000001 b 01111111 ci 0} 1}

test patterns-inverse {the inverse pattern inverts every input} -body {
    patterns::inverse [patterns::chosen]
} -result {a 11111110 b 10000000 ci 1}

test patterns-seven-digits {a pattern with seven digits of A fails} -body {
    patterns::check {a 0000001 b 01111111 ci 0}
} -returnCodes error -result {patterns: A = 0000001 is not 8 binary digits}

test patterns-bit3-kills {a pattern with A3 = B3 = 1 fails, naming bit 3} -body {
    patterns::check {a 00001001 b 01111111 ci 0}
} -returnCodes error -result {patterns: A3 = B3 = 1, where bit 3 must propagate}

test patterns-bit7-differs {a pattern with A7 and B7 unequal fails} -body {
    patterns::check {a 10000001 b 01111111 ci 0}
} -returnCodes error -match glob -result {*A7 = 1 and B7 = 0 differ*}

test patterns-carry-in {a pattern with CI at 1 fails} -body {
    patterns::check {a 00000001 b 01111111 ci 1}
} -returnCodes error -match glob -result {*CI = 1*}

test patterns-garbled {a pattern with a digit that is not binary fails} -body {
    patterns::check {a 0000000x b 01111111 ci 0}
} -returnCodes error -match glob -result {*is not 8 binary digits*}

test patterns-written {the command writes the count, the chosen pattern and its inverse} -body {
    set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] patterns.[pid].txt]
    exec tclsh [file join $root bench patterns.tcl] $path
    set channel [open $path]
    set text [read $channel]
    close $channel
    file delete $path
    lrange [split [string trim $text] \n] 1 end
} -result {{count 128} {ripple a 00000001 b 01111111 ci 0} {ripple_inverse a 11111110 b 10000000 ci 1}}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "patterns.test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
