package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ripple]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ripple.test.[pid]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source [file join $root block ripple.tcl]
file mkdir $scratch

# Liberty sum against a hand calculation

# A0 rising into fa0 at 0.0966 ns, with 0.04 pF on the carry and 0.03 pF on
# CO of fa1, at tt. STA takes the top of CI's rise_capacitance_range
# (0.00510354 pF) for a maximum path, so fa0 drives 0.04510354 pF, at 0.52424
# of the way from 0.0234 to 0.0648 pF. The A to CO row at 0.0966 ns gives
# cell_rise 0.275203 + 0.52424 (0.481743 - 0.275203) = 0.383480 ns and
# rise_transition 0.181743 + 0.52424 (0.474098 - 0.181743) = 0.335007 ns. CI to
# CO at 0.335007 ns (0.006006 of the way from 0.3294 to 1.263) and 0.03 pF
# (0.159420 of the way from 0.0234 to 0.0648) lies between 0.344748, 0.534287,
# 0.551252 and 0.741945, which gives 0.378808 ns. The sum is 0.762288 ns; the
# falling edge of the same tables gives other values, and a factor of 2 is
# far outside 0.1 ps.
test liberty-sum-hand {the Liberty sum of a two-cell path equals a bilinear lookup worked by hand} -body {
    set output [exec env RIPPLE_LIBERTY=[file join $root liberty apsis_carry_typ_1p20V_25C.lib] \
        RIPPLE_CASE=[file join $cases two_cells.v] sta -no_init -no_splash -exit [file join $cases two_cells.tcl]]
    set stages {}
    foreach line [split [string trim $output] \n] {
        if {[lindex $line 0] eq "stage"} {
            lappend stages [lrange $line 3 end]
        }
    }
    list [llength $stages] [expr {abs([ripple::liberty_sum $stages] - 0.762288) < 1e-4}]
} -result {2 1}

test liberty-sum-empty {a path without a stage fails} -body {
    ripple::liberty_sum {}
} -returnCodes error -result {ripple: a path without a stage}

# misses: more than 5% and more than 2 ps from ngspice

proc row {adder measured liberty sta} {
    list tt $adder forward $measured $liberty $sta
}

test miss-limits {a Liberty sum 5.1% off is a miss, 4.9% or 2.0 ps are not, in either sense} -body {
    set rows [list [row a 100.0 105.1 100.0] [row b 100.0 95.1 100.0] [row c 10.0 12.0 10.0] \
        [row d 100.0 94.8 100.0] [row e 10.0 7.9 10.0]]
    lmap miss [ripple::misses $rows] {lrange $miss 1 3}
} -result {{a forward liberty} {d forward liberty} {e forward liberty}}

test miss-printed {a miss is printed with its size in ps and percent} -body {
    set text [ripple::report [list [row adder_famir 1000.0 1000.0 1062.5]]]
    lindex [split $text \n] end-1
} -result {miss tt adder_famir forward: sta +62.5 ps (+6.2%)}

test miss-largest {the largest miss is picked whichever order the adders come in} -body {
    set one [row adder_famir 1000.0 930.0 1000.0]
    set two [row adder_kit 1000.0 1000.0 1080.0]
    list [lrange [ripple::largest [ripple::misses [list $one $two]]] 1 3] \
        [lrange [ripple::largest [ripple::misses [list $two $one]]] 1 3]
} -result {{adder_kit forward sta} {adder_kit forward sta}}

test miss-none {no miss is reported as such} -body {
    lindex [split [ripple::report [list [row adder_famir 1000.0 1010.0 990.0]]] \n] end
} -result {no miss}

# measurements

test measurement-read {the measured ripple is read from ngspice's output in ns} -body {
    ripple::measurement "ripple              =  1.369350e-09 targ=  1.510554e-09 trig=  1.412042e-10" "case"
} -result 1.36935

test measurement-garbled {a garbled measurement line fails, naming the adder} -body {
    ripple::measurement "ripple              =  failed" "tt adder_fa28 forward"
} -returnCodes error -result {ripple: tt adder_fa28 forward: ngspice gave no ripple measurement}

test measurement-missing {output without the measurement fails} -body {
    ripple::measurement "" "tt adder_fa28 back"
} -returnCodes error -result {ripple: tt adder_fa28 back: ngspice gave no ripple measurement}

test deck-missing {a missing deck fails, naming the adder} -setup {
    set saved $char::root
    set char::root $scratch
} -body {
    ripple::run_deck tt adder_fatg forward
} -cleanup {
    set char::root $saved
} -returnCodes error -match glob -result {*deck of adder_fatg forward*not found*}

test sta-garbled {a stage line of STA's results that cannot be read fails} -body {
    set path [file join $scratch sta.txt]
    char::write_file $path "path adder_famir forward 1.3 0.05\nstage adder_famir forward u_famir.fa0 apsis_famir_1 A CO fast\n"
    ripple::read_sta $path
} -returnCodes error -match glob -result {*line 2 cannot be read*}

# STA on the routed block

proc sta_on {name adders} {
    set saved $ripple::adders
    set ripple::adders $adders
    set directory [file join $::scratch $name]
    try {
        ripple::prepare tt $directory
        ripple::run_sta $directory
    } finally {
        set ripple::adders $saved
    }
}

test sta-adder-missing {an adder that the block does not hold fails, naming it} -body {
    sta_on missing {adder_none {registers u_none_in start u_none.fa0/A via {} end u_none.fa7/S}}
} -returnCodes error -match glob -result {*adder_none has no register u_none_in*}

test sta-path-still {adder_kit through u_kit.fa0.xp/A, which the pattern leaves still, fails, naming the adder and the path} -body {
    sta_on still {adder_kit {registers u_kit_in start u_kit.fa0.xp/A via {} end u_kit.fa7.xs/X}}
} -returnCodes error -match glob -result {*STA finds no path of adder_kit from u_kit.fa0.xp/A through u_kit.fa7.xs/X on the forward edge*}

test sta-kit-path {adder_kit's path runs from A0 through the nand of A and B and the carry nand} -body {
    sta_on kit {adder_kit {registers u_kit_in start u_kit.fa0.ng/A via {u_kit.fa0.nc/Y} end u_kit.fa7.xs/X}}
    set sta [ripple::read_sta [file join $scratch kit sta.txt]]
    lrange [lmap stage [dict get $sta adder_kit forward stages] {lindex $stage 0}] 0 2
} -result {u_kit.fa0.ng u_kit.fa0.nc u_kit.fa1.nt}

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "ripple.test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
