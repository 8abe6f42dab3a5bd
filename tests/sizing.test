package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

# bench/sizing.tcl: the schematic it reads, the bounds it checks, the point it
# picks, the measurements it parses, and its 8-bit ripple estimate against an
# 8-bit chain of the same schematic

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizing]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sizing.test.[pid]]
source [file join $root bench sizing.tcl]

# parameters of the parametrised schematic's device lines, counted
proc parameters {text} {
    set count {}
    foreach line [split $text \n] {
        if {[regexp {^XM\S+ .* w=\{(\w+)\} } $line -> parameter]} {
            dict incr count $parameter
        }
    }
    return [lsort -stride 2 $count]
}

foreach cell {apsis_fa28_1 apsis_famir_1} {
    test parametrise-$cell "every device of $cell takes its group's width" -body {
        parameters [sizing::parametrise $cell [file join $root cdl $cell.cdl]]
    } -result {wcn 5 wcp 5 win 2 wip 2 wsn 7 wsp 7}
}

test parametrise-defaults {the schematic's widths are the defaults} -body {
    set text [sizing::parametrise apsis_fa28_1 [file join $root cdl apsis_fa28_1.cdl]]
    regexp -line -inline {^\.subckt cell .*$} $text
} -result {{.subckt cell A B CI S CO VDD VSS wcn=420.00n wcp=690.00n wsn=300.00n wsp=300.00n win=420.00n wip=620.00n}}

foreach {name message} {
    no_group {M.* comes before any of the groups}
    other_model {MN0 is a sg13_hv_nmos}
    port_order {has ports 'A B CI CO S VDD VSS'}
    garbled {line 4: not a device line}
    no_inverters {has no device for win}
    unended {has no complete .SUBCKT apsis_case}
    unequal {line 5: MN1 is 300.00n wide, other devices of wcn are 420.00n}
} {
    test schematic-$name "a schematic with $name fails" -body {
        sizing::parametrise apsis_case [file join $cases $name.cdl]
    } -returnCodes error -match regexp -result $message
}

test schematic-widths {the schematic's widths as a point of the sweep, in um} -body {
    sizing::widths apsis_fa28_1
} -result {wcn 0.42 wcp 0.69 wsn 0.3 wsp 0.3 win 0.42 wip 0.62}

test schematic-missing {a missing schematic fails} -body {
    sizing::parametrise apsis_case [file join $cases nothing.cdl]
} -returnCodes error -match glob -result {no schematic *}

test grid-unknown {a cell without a grid fails} -body {
    sizing::cell nokit_cell
} -returnCodes error -match glob -result {sizing has no grid for nokit_cell*}

# bounds of apsis_fa28_1: wcn 0.15 to 0.60 um
set limits [dict get [sizing::cell apsis_fa28_1] limits]
foreach {name width code} {
    at-least 0.15 ok
    below 0.14 error
    at-greatest 0.60 ok
    above 0.61 error
    off-grid 0.425 error
} {
    test bounds-$name "wcn = $width um: $code" -body {
        sizing::check_widths $limits [dict create wcn $width]
    } -returnCodes $code -match glob -result *
}

test least-first {the least product is picked when it comes first} -body {
    lindex [sizing::least {{1.5e-23 first} {2.5e-23 second}}] 1
} -result first

test least-second {the least product is picked when it comes second} -body {
    lindex [sizing::least {{2.5e-23 first} {1.5e-23 second}}] 1
} -result second

test least-empty {no point to pick fails} -body {
    sizing::least {}
} -returnCodes error -result {no point to choose from}

test least-garbled {a product that is not a number fails} -body {
    sizing::least {{1.5e-23 first} {failed second}}
} -returnCodes error -match glob -result {point second has no number*}

# choose: {edp point t_add8}; the fastest within 1% of the least product
test choose-faster-first {the faster point within 1% is taken when it comes first} -body {
    sizing::choose {{2.972e-23 fast 2.023e-09} {2.963e-23 least 2.149e-09}} 0.01
} -result fast

test choose-faster-second {the faster point within 1% is taken when it comes second} -body {
    sizing::choose {{2.963e-23 least 2.149e-09} {2.972e-23 fast 2.023e-09}} 0.01
} -result fast

test choose-just-inside {a point 0.9% above the least product is still a candidate} -body {
    sizing::choose {{1.000e-23 least 2.0e-09} {1.009e-23 fast 1.9e-09}} 0.01
} -result fast

test choose-just-past {a point 1.1% above the least product is not} -body {
    sizing::choose {{1.000e-23 least 2.0e-09} {1.011e-23 fast 1.9e-09}} 0.01
} -result least

test choose-garbled {a ripple that is not a number fails} -body {
    sizing::choose {{1.000e-23 least failed} {1.011e-23 other 1.9e-09}} 0.01
} -returnCodes error -match glob -result {point least has no number*}

set output {
ci_co_rise          =  1.386e-10 targ=  1.6386e-09 trig=  1.5e-09
ci_co_fall          =  1.465e-10 targ=  3.1465e-09 trig=  3.0e-09
t_carry             =  1.465e-10
t_sum               =  2.917e-10
t_add8              =  1.3172e-09
e_edge              =  1.851e-14
edp                 =  2.438e-23
}

test measurements {measurements are read from ngspice's output} -body {
    dict get [sizing::measurements $output here] t_add8
} -result 1.3172e-09

test measurements-missing {a missing measurement fails} -body {
    sizing::measurements [regsub -line {^t_sum .*$} $output {}] here
} -returnCodes error -result {here: no t_sum in the ngspice output}

test measurements-garbled {a measurement that is not a number fails} -body {
    sizing::measurements [regsub -line {^e_edge .*$} $output {e_edge = failed}] here
} -returnCodes error -result {here: measurement e_edge failed}

# second simulation: the bench's t_add8 (7 carry delays and the slowest sum
# arc, each timed from a 0.1 ns ramp) against the delay from CI to S7 of an
# 8-bit chain of the same schematic, where each stage is driven by the one
# before it; the two must agree within 10%
test ripple-second-simulation {t_add8 of apsis_fa28_1 against an 8-bit chain} -body {
    set run [file join $scratch apsis_fa28_1]
    sizing::prepare apsis_fa28_1 $run
    set point [sizing::widths apsis_fa28_1]
    set estimate [dict get [sizing::simulate $run tt $point] t_add8]
    file copy -force [file join $cases chain8.sp] $run
    set log [exec sh -c "cd '$run' && ngspice -b chain8.sp 2>&1"]
    if {![regexp -line {^ci_s7\s+=\s+(\S+)} $log -> chain] || ![string is double -strict $chain]} {
        error "chain8.sp gave no ci_s7:\n$log"
    }
    set ratio [expr {$chain / $estimate}]
    puts "ripple: chain CI to S7 [format %.1f [expr {$chain * 1e12}]] ps, t_add8 [format %.1f [expr {$estimate * 1e12}]] ps, ratio [format %.3f $ratio]"
    expr {abs($ratio - 1.0) <= 0.1}
} -result 1

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "sizing.test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
