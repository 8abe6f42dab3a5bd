package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

# bench/sizing.tcl: the schematic it reads, the bounds it checks, the point it
# picks, the measurements and swing samples it parses, and its 8-bit ripple
# estimate against an 8-bit chain of the same schematic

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

test parametrise-apsis_fatg_1 {every device of apsis_fatg_1 takes its group's width} -body {
    parameters [sizing::parametrise apsis_fatg_1 [file join $root cdl apsis_fatg_1.cdl]]
} -result {wbn 1 wbp 1 wcn 1 wcp 1 wfn 4 wfp 4 win 2 wip 2 wtc 4 wtg 8}

test parametrise-apsis_xor2tg_1 {every device of apsis_xor2tg_1 takes its group's width} -body {
    parameters [sizing::parametrise apsis_xor2tg_1 [file join $root cdl apsis_xor2tg_1.cdl]]
} -result {wan 1 wap 1 wfn 2 wfp 2 win 1 wip 1 wtg 4}

test parametrise-apsis_ha_1 {every device of apsis_ha_1 takes its group's width} -body {
    parameters [sizing::parametrise apsis_ha_1 [file join $root cdl apsis_ha_1.cdl]]
} -result {wcn 1 wcp 1 win 1 wip 1 wnn 2 wnp 2 won 3 wop 3}

test parametrise-xor-subckt {the XOR2 keeps its own ports under its deck name} -body {
    set text [sizing::parametrise apsis_xor2tg_1 [file join $root cdl apsis_xor2tg_1.cdl]]
    lrange [lindex [regexp -line -inline {^\.subckt .*$} $text] 0] 0 6
} -result {.subckt xor A B X VDD VSS}

test xor-widths {the XOR2's widths as a point of its sweep} -body {
    sizing::widths apsis_xor2tg_1
} -result {wfn 0.5 wfp 0.65 wan 0.42 wap 0.62 wtg 0.3 win 0.42 wip 0.62}

test delay-default {a full adder breaks near ties by t_add8} -body {
    sizing::delay [sizing::cell apsis_fa28_1]
} -result t_add8

test delay-named {the XOR2 and the half adder break near ties by their own delay} -body {
    list [sizing::delay [sizing::cell apsis_xor2tg_1]] [sizing::delay [sizing::cell apsis_ha_1]]
} -result {t_xor t_ha}

test ha-bound-past {a width just past the half adder's row bound fails} -body {
    sizing::check_widths [dict get [sizing::cell apsis_ha_1] limits] {wnn 0.51}
} -returnCodes error -result {wnn = 0.51 um is off the 0.01 um grid or outside 0.30 to 0.50 um}

# the inverted-carry pair: each cell takes its own groups, and the carry gates
# share wcn and wcp
test parametrise-apsis_faeven_1 {every device of apsis_faeven_1 takes its group's width} -body {
    parameters [sizing::parametrise apsis_faeven_1 [file join $root cdl apsis_faeven_1.cdl]]
} -result {wcn 5 wcp 5 win 1 wip 1 wsn 7 wsp 7}

test parametrise-apsis_faodd_1 {every device of apsis_faodd_1 takes its group's width} -body {
    parameters [sizing::parametrise apsis_faodd_1 [file join $root cdl apsis_faodd_1.cdl]]
} -result {wcn 5 wcp 5 wfn 2 wfp 2 wtn 7 wtp 7}

test parametrise-pair-subckt {a member of the pair keeps its own ports under its deck name} -body {
    set text [sizing::parametrise apsis_faodd_1 [file join $root cdl apsis_faodd_1.cdl]]
    lrange [lindex [regexp -line -inline {^\.subckt .*$} $text] 0] 0 8
} -result {.subckt odd A B CI_N S CO VDD VSS}

test schematic-odd-port-order {an odd cell with S and CO exchanged in its ports fails} -body {
    sizing::parametrise apsis_faodd_1 [file join $cases odd_port_order.cdl]
} -returnCodes error -match glob -result {*has ports 'A B CI_N CO S VDD VSS', the sizing bench drives 'A B CI_N S CO VDD VSS'}

test pair-widths {the pair's widths, the shared carry gate once} -body {
    sizing::widths apsis_fapair
} -result {wcn 0.52 wcp 0.69 wsn 0.3 wsp 0.3 win 0.42 wip 0.62 wfn 0.42 wfp 0.62 wtn 0.3 wtp 0.42}

test pair-unequal {members that disagree on a shared width fail} -body {
    sizing::widths apsis_fapair [file join $cases pair_unequal]
} -returnCodes error -result {apsis_faodd_1 has wcn = 0.42 um, apsis_faeven_1 has 0.52 um}

test pair-grid {every point of the pair's grid sets its parameters within their bounds} -body {
    set cell [sizing::cell apsis_fapair]
    set count 0
    foreach point [sizing::grid [dict get $cell axes]] {
        if {[dict keys $point] ne [sizing::sweep_parameters apsis_fapair]} {
            error "point sets [dict keys $point]"
        }
        sizing::check_widths [dict get $cell limits] $point
        incr count
    }
    set count
} -result 72

test pair-bound-past {a width just past the pair's row bound fails} -body {
    sizing::check_widths [dict get [sizing::cell apsis_fapair] limits] {wcn 0.53}
} -returnCodes error -result {wcn = 0.53 um is off the 0.01 um grid or outside 0.30 to 0.52 um}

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

test schematic-transmission-gate {a transmission gate with unequal NMOS and PMOS fails} -body {
    sizing::parametrise apsis_fatg_1 [file join $cases tg_unequal.cdl]
} -returnCodes error -match regexp -result {line 5: MP6 is 300.00n wide, other devices of wtg are 420.00n}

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

test grid-order {the first axis is outermost, as in the first sweep of apsis_famir_1} -body {
    set points [sizing::grid [dict get [sizing::cell apsis_famir_1] axes]]
    list [llength $points] [lindex $points 0] [lindex $points 1] [lindex $points end]
} -result {108 {wcn 0.30 wcp 0.42 wsn 0.30 wsp 0.30 win 0.42 wip 0.62} {wcn 0.30 wcp 0.42 wsn 0.30 wsp 0.30 win 0.62 wip 0.90} {wcn 0.62 wcp 0.69 wsn 0.42 wsp 0.74 win 0.90 wip 1.20}}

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

set pair_required {pair_rise pair_fall a0_s7_rise a0_s7_fall t_add8 e_edge edp}
set pair_output {
a0_s7_rise          =  1.080e-09 targ=  5.08e-09 trig=  4.0e-09
a0_s7_fall          =  1.163e-09 targ=  9.16e-09 trig=  8.0e-09
pair_rise           =  2.733e-10
pair_fall           =  2.776e-10
t_add8              =  1.163e-09
e_edge              =  1.100e-13
edp                 =  1.280e-22
}

test measurements-pair {the pair's measurements are read by its own list} -body {
    dict get [sizing::measurements $pair_output here $pair_required] pair_fall
} -result 2.776e-10

test measurements-pair-missing {a pair without its falling pair delay fails} -body {
    sizing::measurements [regsub -line {^pair_fall .*$} $pair_output {}] here $pair_required
} -returnCodes error -result {here: no pair_fall in the ngspice output}

test row-pair {the pair's row prints its columns in ps, fJ and fJ ns} -body {
    set point {wcn 0.52 wcp 0.69}
    sizing::row $point [sizing::measurements $pair_output here $pair_required] \
        [dict get [sizing::cell apsis_fapair] columns]
} -result { 0.52  0.69    273.30   277.60  1080.00  1163.00  1163.00   110.00   128.00}

# swing at ss (1.08 V): 5% of the supply is 54 mV from either rail
test probes-apsis_fatg_1 {every internal node of apsis_fatg_1 is sampled at each of the thirteen steps} -body {
    llength [regexp -all -inline -line {^\.meas tran swing_\w+ find v\(x1\.\w+\) at=\{\d+\*period\}$} \
        [sizing::probes apsis_fatg_1]]
} -result 117

test probes-none {a cell without nodes has no samples} -body {
    regexp -line {^\.meas} [sizing::probes apsis_fa28_1]
} -result 0

foreach {name samples misses} {
    low-inside {P {0.0539 1.08}} 0
    low-past {P {0.0541 1.08}} 1
    high-inside {P {0.0 1.0261}} 0
    high-past {P {0.0 1.0259}} 1
} {
    test swing-$name "samples $samples: [expr {$misses ? {missed} : {kept}}]" -body {
        expr {[dict get [sizing::swing $samples 1.08 $sizing::swing_limit] misses] ne {}}
    } -result $misses
}

test swing-past-reason {the sample past 5% is named} -body {
    lindex [dict get [sizing::swing {P {0.0 1.08} PN {1.08 0.0541}} 1.08 $sizing::swing_limit] misses] 0
} -result {PN at step 2 is 5.01% of the supply from a rail}

test swing-worst-first {the worst sample is picked when it comes first} -body {
    lrange [dict get [sizing::swing {AN {0.020 1.08} P {0.0 1.07}} 1.08 $sizing::swing_limit] worst] 1 2
} -result {AN 1}

test swing-worst-second {the worst sample is picked when it comes second} -body {
    lrange [dict get [sizing::swing {AN {0.0 1.07} P {0.020 1.08}} 1.08 $sizing::swing_limit] worst] 1 2
} -result {P 1}

test swing-never-high {a node never seen high misses} -body {
    dict get [sizing::swing {P {0.0 0.01 0.0}} 1.08 $sizing::swing_limit] misses
} -result {{P never within 5.0% of VDD}}

test swing-never-low {a node never seen low misses} -body {
    dict get [sizing::swing {P {1.08 1.07}} 1.08 $sizing::swing_limit] misses
} -result {{P never within 5.0% of VSS}}

test swing-garbled {a sample that is not a number fails} -body {
    sizing::swing {P {0.0 failed}} 1.08 $sizing::swing_limit
} -returnCodes error -result {P step 2: sample failed}

test levels {the highest low and the lowest high sample} -body {
    sizing::levels {0.001 1.07 0.002 1.075} 1.08
} -result {0.002 1.07}

set sampled {}
for {set step 1} {$step <= $sizing::steps} {incr step} {
    dict set sampled swing_p_$step [expr {$step % 2 ? 0.0 : 1.08}]
}

test samples {samples are read in step order} -body {
    dict get [sizing::samples $sampled P here] P
} -result {0.0 1.08 0.0 1.08 0.0 1.08 0.0 1.08 0.0 1.08 0.0 1.08 0.0}

test samples-missing {a missing sample fails} -body {
    sizing::samples [dict remove $sampled swing_p_3] P here
} -returnCodes error -result {here: no swing_p_3 in the ngspice output}

test samples-garbled {a sample that is not a number fails} -body {
    sizing::samples [dict replace $sampled swing_p_3 failed] P here
} -returnCodes error -result {here: sample swing_p_3 failed}

test samples-garbled-output {a sample ngspice could not measure fails} -body {
    sizing::measurements "$output\nswing_p_3           =  failed" here
} -returnCodes error -result {here: measurement swing_p_3 failed}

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

# the bench's e_edge of apsis_fa28_1, the supply charge over its eight edges
# at once, against the supply power integrated edge by edge in a separate
# deck; the two must agree within 2%. A factor of 2 is 50% off. Taking the A
# and B gate charge on their falling edges, where it flows back, gives 12.6 fJ
# instead of 18.5 fJ (32% low), and the rise and the fall of CI on their own
# take 15.4 and 19.9 fJ (29% apart).
test energy-second-simulation {e_edge of apsis_fa28_1 against its edges one at a time} -body {
    set run [file join $scratch energy]
    sizing::prepare apsis_fa28_1 $run
    set estimate [dict get [sizing::simulate $run tt [sizing::widths apsis_fa28_1]] e_edge]
    file copy -force [file join $cases energy_edges.sp] $run
    set log [exec sh -c "cd '$run' && ngspice -b energy_edges.sp 2>&1"]
    if {![regexp -line {^e_edges\s+=\s+(\S+)} $log -> edges] || ![string is double -strict $edges]} {
        error "energy_edges.sp gave no e_edges:\n$log"
    }
    set ratio [expr {$edges / $estimate}]
    puts [format "energy: edge by edge %.2f fJ from the power, e_edge %.2f fJ from the charge, ratio %.4f" \
        [expr {$edges * 1e15}] [expr {$estimate * 1e15}] $ratio]
    expr {abs($ratio - 1.0) <= 0.02}
} -result 1

# second simulation: the slowest edge of the XOR2 and half-adder benches, one
# transient of eight edges in turn, against four copies of the cell that each
# toggle one pin with the other held; the two must agree within 3%. Taking the
# faster instead of the slower edge, or an edge of the wrong sense, moves the
# figure by more than that.
foreach {cell deck figures} {
    apsis_xor2tg_1 xor_edges.sp {t_xor xor_edges}
    apsis_ha_1 ha_edges.sp {t_s s_edges t_co co_edges}
} {
    test edges-second-simulation-$cell "the slowest edges of $cell against its edges one pin at a time" -body {
        set run [file join $scratch $cell]
        sizing::prepare $cell $run
        set estimate [sizing::simulate $run tt [sizing::widths $cell] $cell]
        file copy -force [file join $cases $deck] $run
        set log [exec sh -c "cd '$run' && ngspice -b $deck 2>&1"]
        set agree 1
        foreach {bench single} $figures {
            if {![regexp -line "^$single\\s+=\\s+(\\S+)" $log -> value] || ![string is double -strict $value]} {
                error "$deck gave no $single:\n$log"
            }
            set ratio [expr {$value / [dict get $estimate $bench]}]
            puts [format "%s: %s %.1f ps one pin at a time, %s %.1f ps, ratio %.4f" $cell $single \
                [expr {$value * 1e12}] $bench [expr {[dict get $estimate $bench] * 1e12}] $ratio]
            if {abs($ratio - 1.0) > 0.03} {
                set agree 0
            }
        }
        set agree
    } -result 1
}

# ranking by bit 0's A to CO: a cell with ripple "first" takes those figures
set measured {t_add8 1.0e-9 edp 2.0e-23 t_add8_first 1.3e-9 edp_first 2.6e-23}
test ripple-kept {a cell without ripple keeps seven carries and the sum} -body {
    dict get [sizing::ripple {limits {}} $measured here] t_add8
} -result 1.0e-9

test ripple-first {a cell with ripple first is ranked from A to CO} -body {
    set result [sizing::ripple {ripple first} $measured here]
    list [dict get $result t_add8] [dict get $result edp]
} -result {1.3e-9 2.6e-23}

test ripple-first-missing {a missing first-stage figure fails} -body {
    sizing::ripple {ripple first} {t_add8 1.0e-9 edp 2.0e-23 edp_first 2.6e-23} here
} -returnCodes error -result {here: no t_add8_first in the ngspice output}

test ripple-unknown {a ripple other than first fails} -body {
    sizing::ripple {ripple last} $measured here
} -returnCodes error -result {ripple 'last' is not first}

# the A0-first estimate of apsis_fatg_1 against an 8-bit chain of its
# schematic in the pattern of Example 7.1; the two must agree within 10%
test ripple-first-second-simulation {t_add8 of apsis_fatg_1 against an 8-bit chain from A0} -body {
    set run [file join $scratch apsis_fatg_1]
    sizing::prepare apsis_fatg_1 $run
    set point [sizing::widths apsis_fatg_1]
    set result [sizing::ripple [sizing::cell apsis_fatg_1] [sizing::simulate $run tt $point] tt]
    set estimate [dict get $result t_add8]
    file copy -force [file join $cases chain8_a0.sp] $run
    set log [exec sh -c "cd '$run' && ngspice -b chain8_a0.sp 2>&1"]
    if {![regexp -line {^a0_s7\s+=\s+(\S+)} $log -> chain] || ![string is double -strict $chain]} {
        error "chain8_a0.sp gave no a0_s7:\n$log"
    }
    set ratio [expr {$chain / $estimate}]
    puts "ripple from A0: chain A0 to S7 [format %.1f [expr {$chain * 1e12}]] ps, t_add8 [format %.1f [expr {$estimate * 1e12}]] ps, ratio [format %.3f $ratio]"
    expr {abs($ratio - 1.0) <= 0.1}
} -result 1

# the pair bench's A0 to S7 on each edge against a chain of the two
# schematics written apart from it, with a finer step; the edges differ by
# about 8% at tt, so 3% catches a swapped edge. Its energy per ripple edge,
# from the supply charge over fixed windows, against the supply's power
# integrated over other windows, within 5%
test pair-second-simulation {A0 to S7 and energy of the pair bench against a separate 8-bit chain} -body {
    set run [file join $scratch apsis_fapair]
    sizing::prepare apsis_fapair $run
    set result [sizing::simulate $run tt [sizing::widths apsis_fapair] apsis_fapair]
    file copy -force [file join $cases pair_chain8.sp] $run
    set log [exec sh -c "cd '$run' && ngspice -b pair_chain8.sp 2>&1"]
    set ratios {}
    foreach {mine theirs} {a0_s7_rise s7_up a0_s7_fall s7_down} {
        if {![regexp -line "^$theirs\\s+=\\s+(\\S+)" $log -> chain] || ![string is double -strict $chain]} {
            error "pair_chain8.sp gave no $theirs:\n$log"
        }
        set estimate [dict get $result $mine]
        lappend ratios [expr {$chain / $estimate}]
        puts [format "pair: %s chain %.1f ps, bench %.1f ps" $theirs [expr {$chain * 1e12}] [expr {$estimate * 1e12}]]
    }
    if {![regexp -line {^e_ripple\s+=\s+(\S+)} $log -> energy] || ![string is double -strict $energy]} {
        error "pair_chain8.sp gave no e_ripple:\n$log"
    }
    lappend ratios [expr {$energy / [dict get $result e_edge]}]
    puts [format "pair: energy per ripple edge, chain %.2f fJ from the power, bench %.2f fJ from the charge" \
        [expr {$energy * 1e15}] [expr {[dict get $result e_edge] * 1e15}]]
    expr {abs([lindex $ratios 0] - 1.0) <= 0.03 && abs([lindex $ratios 1] - 1.0) <= 0.03
        && abs([lindex $ratios 2] - 1.0) <= 0.05}
} -result 1

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "sizing.test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
