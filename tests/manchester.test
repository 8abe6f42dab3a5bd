package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

# bench/manchester.tcl: the function, the input list, the judgement of the
# schematic bench, the device figures and their second calculations, the
# choice of k, the CDL reader and the model's chain, then the benches on the
# schematic and on a copy with backward conduction

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases manchester]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] manchester.test.[pid]]
source [file join $root bench manchester.tcl]

set vdd 1.2
set cycles [manchester::cycles]

# every measurement of a correct section: nodes precharged, outputs at the
# function's levels, nodes that must stay high at the supply
proc ideal {cycles vdd} {
    set result {}
    set index 0
    foreach cycle $cycles {
        lassign $cycle name kind code rising
        set carries [manchester::carries $code]
        foreach node $manchester::nodes {
            dict set result [manchester::precharged_name $index $node] $vdd
            dict set result [manchester::min_name $index $node] 0.0
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            set carry [dict get $carries CO$bit]
            dict set result [manchester::end_name $index CO$bit] [expr {$carry * $vdd}]
            dict set result [manchester::precharged_name $index CO$bit] 0.0
            if {!$carry} {
                dict set result [manchester::min_name $index N$bit] $vdd
            }
        }
        incr index
    }
    foreach name {ci_co3 ci_n3 clk_co3 clk_co0_g clk_co1_g clk_co2_g clk_co3_g} {
        dict set result $name 300e-12
    }
    foreach node $manchester::nodes {
        dict set result precharge_[string tolower $node] 250e-12
    }
    dict set result vm 0.6
    return $result
}

proc index_of {name} {
    manchester::cycle_index $::cycles $name
}

proc figure {judged name} {
    dict get [lindex $judged 0] $name
}

# function
test carries-case1 {P1 = G1 = 1 with P0 = G0 = CI = 0 gives CO0 low and CO1 high} -body {
    manchester::carries [manchester::code P1 1 G1 1]
} -result {CO0 0 CO1 1 CO2 0 CO3 0}

test carries-ripple {every P high with CI high gives every CO high} -body {
    manchester::carries [manchester::code CI 1 P0 1 P1 1 P2 1 P3 1]
} -result {CO0 1 CO1 1 CO2 1 CO3 1}

test carries-kill {a bit with P and G low stops the carry} -body {
    manchester::carries [manchester::code CI 1 P0 1 P2 1 P3 1]
} -result {CO0 1 CO1 0 CO2 0 CO3 0}

test carries-missing-pin {a code without G3 fails} -body {
    manchester::carries {CI 0 P0 0 P1 0 P2 0 P3 0 G0 0 G1 0 G2 0}
} -returnCodes error -match glob -result {*has no G3}

test carries-garbled {a code with P2 = 2 fails} -body {
    manchester::carries [manchester::code P2 2]
} -returnCodes error -match glob -result {manchester: P2 = 2 *}

# the cell table's Liberty function, evaluated for every input state, against
# the bench's function during evaluation and 0 during precharge
test cell-table-function {the functions of apsis_mcc4_1 in cells.tcl agree with the bench on all 1,024 states} -body {
    set interp [interp create -safe]
    set handle [open [file join $root cells.tcl]]
    $interp eval [read $handle]
    close $handle
    set function [$interp eval {dict get $cells apsis_mcc4_1 function}]
    interp delete $interp
    set wrong 0
    for {set state 0} {$state < 1024} {incr state} {
        set levels {}
        foreach pin {CLK CI P0 P1 P2 P3 G0 G1 G2 G3} position {9 8 7 6 5 4 3 2 1 0} {
            dict set levels $pin [expr {($state >> $position) & 1}]
        }
        set code [dict remove $levels CLK]
        set expected [manchester::carries $code]
        dict for {output expression} $function {
            set value [expr [regsub -all {([A-Z]+[0-9]*)} $expression {[dict get $levels \1]}]]
            set want [expr {[dict get $levels CLK] ? 0 : [dict get $expected $output]}]
            if {$value != $want} { incr wrong }
        }
    }
    list [lsort [dict keys $function]] $wrong
} -result {{CO0 CO1 CO2 CO3} 0}

# input list
test cycles-every-code {every P and G code of every bit, at both CI levels, with the bits below propagating} -body {
    set missing {}
    for {set bit 0} {$bit < 4} {incr bit} {
        foreach {p g} {0 0 1 0 0 1 1 1} {
            foreach ci {0 1} {
                set code [lindex $cycles [index_of bit${bit}_p${p}g${g}_ci$ci] 2]
                set below [expr {[dict get $code CI] == $ci && [dict get $code P$bit] == $p && [dict get $code G$bit] == $g}]
                for {set lower 0} {$lower < $bit} {incr lower} {
                    if {[dict get $code P$lower] != 1 || [dict get $code G$lower] != 0} { set below 0 }
                }
                if {!$below} { lappend missing bit${bit}_p${p}g${g}_ci$ci }
            }
        }
    }
    set missing
} -result {}

test cycles-case1 {the list holds P1 = G1 = 1 with CO0 low} -body {
    manchester::carries [lindex $cycles [index_of p1g1] 2]
} -result {CO0 0 CO1 1 CO2 0 CO3 0}

test cycles-ripple {the ripple has every P high and CI rising late} -body {
    lassign [lindex $cycles [index_of ripple]] name kind code rising
    list [dict get $code P0] [dict get $code P1] [dict get $code P2] [dict get $code P3] $rising
} -result {1 1 1 1 CI}

test stimulus-late-low {a late pin whose code is 0 fails} -body {
    manchester::stimulus [list [list bad share [manchester::code] P0]] 1.2
} -returnCodes error -match glob -result {*P0 rising late, so P0 must be 1*}

# judgement
test judge-ideal {a correct section passes with no failure} -body {
    lindex [manchester::judge $cycles [ideal $cycles $vdd] $vdd] 1
} -result {}

test judge-co-low {a CO that must be 0 just above 10% of the supply fails, naming the cycle} -body {
    set result [ideal $cycles $vdd]
    dict set result [manchester::end_name [index_of p1g1] CO0] [expr {0.1 * $vdd + 0.001}]
    lindex [manchester::judge $cycles $result $vdd] 1
} -result {{cycle p1g1: CO0 is 0.121 V at the end of evaluation, where it must be 0}}

test judge-co-low-inside {a CO that must be 0 just below 10% of the supply passes} -body {
    set result [ideal $cycles $vdd]
    dict set result [manchester::end_name [index_of p1g1] CO0] [expr {0.1 * $vdd - 0.001}]
    lindex [manchester::judge $cycles $result $vdd] 1
} -result {}

test judge-co-high {a CO that must be 1 just below 90% of the supply fails} -body {
    set result [ideal $cycles $vdd]
    dict set result [manchester::end_name [index_of ripple] CO3] [expr {0.9 * $vdd - 0.001}]
    lindex [manchester::judge $cycles $result $vdd] 1
} -result {{cycle ripple: CO3 is 1.079 V at the end of evaluation, where it must be 1}}

test judge-co-precharge {a CO above 10% of the supply at the end of precharge fails} -body {
    set result [ideal $cycles $vdd]
    dict set result [manchester::precharged_name [index_of reset] CO2] [expr {0.1 * $vdd + 0.001}]
    lindex [manchester::judge $cycles $result $vdd] 1
} -result {{cycle reset: CO2 is 0.121 V at the end of precharge, where it must be 0}}

test judge-keeper-below {a node that must stay high just below 90% of the supply fails} -body {
    set result [ideal $cycles $vdd]
    dict set result [manchester::min_name [index_of reset] N2] [expr {0.9 * $vdd - 0.001}]
    lindex [manchester::judge $cycles $result $vdd] 1
} -result {{keeper: N2 falls to 1.079 V in cycle reset, below 90% of the supply}}

test judge-keeper-above {a node just above 90% of the supply passes, with its margin} -body {
    set result [ideal $cycles $vdd]
    dict set result [manchester::min_name [index_of reset] N2] [expr {0.9 * $vdd + 0.001}]
    set judged [manchester::judge $cycles $result $vdd]
    list [lindex $judged 1] [format %.4f [figure $judged keeper_margin_v]] [figure $judged keeper_at]
} -result {{} 0.0010 {reset N2}}

test judge-keeper-worst {of two low nodes the lower is reported, in either order} -body {
    set found {}
    foreach {first second} {1.10 1.12 1.12 1.10} {
        set result [ideal $cycles $vdd]
        dict set result [manchester::min_name [index_of reset] N1] $first
        dict set result [manchester::min_name [index_of recharge] N3] $second
        lappend found [figure [manchester::judge $cycles $result $vdd] keeper_at]
    }
    set found
} -result {{reset N1} {recharge N3}}

test judge-share-below {a charge-sharing dip just below the switching point fails} -body {
    set result [ideal $cycles $vdd]
    dict set result [manchester::min_name [index_of share_g2] N1] 0.599
    lindex [manchester::judge $cycles $result $vdd] 1
} -result {{charge sharing: N1 falls to 0.599 V in cycle share_g2, at or below the switching point 0.600 V}}

test judge-share-above {a dip just above the switching point passes, with its margin} -body {
    set result [ideal $cycles $vdd]
    dict set result [manchester::min_name [index_of share_g2] N1] 0.601
    set judged [manchester::judge $cycles $result $vdd]
    list [lindex $judged 1] [format %.3f [figure $judged share_margin_v]]
} -result {{} 0.001}

test judge-share-worst {of two dips the lower is reported, in either order} -body {
    set found {}
    foreach {first second} {0.90 0.95 0.95 0.90} {
        set result [ideal $cycles $vdd]
        dict set result [manchester::min_name [index_of share_g1] N0] $first
        dict set result [manchester::min_name [index_of share_p3] N2] $second
        lappend found [figure [manchester::judge $cycles $result $vdd] share_at]
    }
    set found
} -result {{share_g1 N0} {share_p3 N2}}

test judge-share-not-keeper {a dip in a charge-sharing cycle is not judged as the keeper's} -body {
    set result [ideal $cycles $vdd]
    dict set result [manchester::min_name [index_of share_p1] N0] 0.9
    set judged [manchester::judge $cycles $result $vdd]
    list [lindex $judged 1] [figure $judged keeper_min_v] [figure $judged share_min_v]
} -result {{} 1.2 0.9}

test judge-precharge-late {a node reaching 90% just after the 1.2 ns high phase fails} -body {
    set result [ideal $cycles $vdd]
    dict set result precharge_n1 1.2001e-9
    lindex [manchester::judge $cycles $result $vdd] 1
} -result {{precharge: N1 takes 1200.1 ps to 90% of the supply, not within the 1200 ps high phase}}

test judge-precharge-inside {a node reaching 90% just inside the high phase passes} -body {
    set result [ideal $cycles $vdd]
    dict set result precharge_n1 1.1999e-9
    set judged [manchester::judge $cycles $result $vdd]
    list [lindex $judged 1] [format %.1f [figure $judged precharge_margin_ps]]
} -result {{} 0.1}

test judge-precharge-worst {of two precharge times the longer is reported, in either order} -body {
    set found {}
    foreach {first second} {400e-12 500e-12 500e-12 400e-12} {
        set result [ideal $cycles $vdd]
        dict set result precharge_ni $first
        dict set result precharge_n2 $second
        lappend found [figure [manchester::judge $cycles $result $vdd] precharge_at]
    }
    set found
} -result {N2 NI}

test judge-precharge-level {a node just below 90% of the supply when CLK falls fails} -body {
    set result [ideal $cycles $vdd]
    dict set result [manchester::precharged_name [index_of g0_chain] NI] [expr {0.9 * $vdd - 0.001}]
    lindex [manchester::judge $cycles $result $vdd] 1
} -result {{precharge: NI is 1.079 V when CLK falls in cycle g0_chain, below 90% of the supply}}

test judge-missing {a missing measurement fails} -body {
    set result [ideal $cycles $vdd]
    dict unset result ci_co3
    manchester::judge $cycles $result $vdd
} -returnCodes error -result {manchester: no ci_co3 in the measurements}

test judge-garbled {a measurement that is not a number fails} -body {
    set result [ideal $cycles $vdd]
    dict set result vm failed
    manchester::judge $cycles $result $vdd
} -returnCodes error -result {manchester: vm is failed, not a number}

# ngspice output
test parse-values {name = value lines are read, the rest skipped} -body {
    manchester::parse "Circuit: x\nci_co3              =  3.8e-10 targ=  1.9e-09\nvm = 6.2e-01\n" {ci_co3 vm} test
} -result {ci_co3 3.8e-10 vm 6.2e-01}

test parse-failed {a measurement that ngspice reports failed fails, naming it} -body {
    manchester::parse "ci_co3 = failed\n" {ci_co3} test
} -returnCodes error -result {test: ci_co3 is failed, not a number}

test parse-missing {a measurement missing from the output fails} -body {
    manchester::parse "vm = 0.6\n" {vm ci_co3} test
} -returnCodes error -result {test: no ci_co3 in the ngspice output}

# device figures; the sweep gives 2.35 kOhm um at tt, so t_rc = ln 2 x 2.35 kOhm x 0.3 pF
proc devices_result {{scale_rc 1.0} {scale_sunk 1.0}} {
    set r 2352.0
    set q [expr {0.911e-15 * 1.2}]
    dict create r_mean $r t_rc [expr {$scale_rc * log(2) * $r * 0.3e-12}] \
        q_n_off $q q_n_on 2.80e-15 q_p_off 0.90e-15 q_inv 4.93e-15 \
        t_sunk [expr {$scale_sunk * 0.911e-15 * (1.2 - 0.05) / 1e-6}]
}

test devices-figures {figures per micron from the charges and the sweep} -body {
    set figures [manchester::device_figures [devices_result] 1.2]
    lmap name {r_kohm_um r_rc_kohm_um c_n_off c_n_on c_p_off c_gate c_sunk} {format %.3f [dict get $figures $name]}
} -result {2.352 2.352 0.911 1.167 0.750 2.054 0.911}

test devices-rc-just-inside {an RC discharge 9.9% slower than the sweep passes} -body {
    dict get [manchester::device_figures [devices_result 1.099] 1.2] r_kohm_um
} -result 2.352

test devices-rc-slow {an RC discharge 10.1% slower than the sweep fails} -body {
    manchester::device_figures [devices_result 1.101] 1.2
} -returnCodes error -match glob -result {*on-resistance 2.352 kOhm um from the sweep against 2.590*}

test devices-rc-fast {an RC discharge 10.1% faster than the sweep fails} -body {
    manchester::device_figures [devices_result 0.899] 1.2
} -returnCodes error -match glob -result {*on-resistance 2.352 kOhm um from the sweep against 2.114*}

test devices-sunk {a constant-current discharge 5.1% off the charge fails} -body {
    manchester::device_figures [devices_result 1.0 1.051] 1.2
} -returnCodes error -match glob -result {*off drain 0.911 fF/um from the charge against 0.957*}

test devices-sunk-inside {a constant-current discharge 4.9% off the charge passes} -body {
    format %.3f [dict get [manchester::device_figures [devices_result 1.0 0.951] 1.2] c_sunk]
} -result 0.866

test devices-negative {a negative charge fails} -body {
    set result [devices_result]
    dict set result q_p_off -1e-16
    manchester::device_figures $result 1.2
} -returnCodes error -match glob -result {*c_p_off is * not above 0}

# choice of k: each step must cut the delay by twice the width it adds
test choose-stops {the sweep stops at the first step that cuts less than twice its added width} -body {
    manchester::choose {{1.0 100 10.0} {1.1 75 11.0} {1.2 70 12.0} {1.3 50 13.0}} 2.0
} -result 1.1

test choose-just-above {a step cutting 2.001 times its added width is taken} -body {
    manchester::choose {{1.0 100 10.0} {1.1 79.98 11.0} {1.2 79.0 12.0}} 2.0
} -result 1.1

test choose-just-below {a step cutting 1.999 times its added width is not} -body {
    manchester::choose {{1.0 100 10.0} {1.1 80.02 11.0}} 2.0
} -result 1.0

test choose-garbled {a sweep row with a delay that is not a number fails} -body {
    manchester::choose {{1.0 100 10.0} {1.1 fast 11.0}} 2.0
} -returnCodes error -match glob -result {*not a positive number}

test choose-order {a sweep row with a smaller k than the one before fails} -body {
    manchester::choose {{1.2 100 10.0} {1.1 80 11.0}} 2.0
} -returnCodes error -match glob -result {*does not follow*}

test choose-short {a sweep of one row fails} -body {
    manchester::choose {{1.0 100 10.0}} 2.0
} -returnCodes error -result {manchester: the sweep needs two values of k at least}

# schematic reader
proc cdl_copy {from to} {
    file mkdir $::scratch
    set handle [open [file join $::root cdl apsis_mcc4_1.cdl]]
    set text [read $handle]
    close $handle
    set path [file join $::scratch copy.cdl]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

test cdl-devices {the schematic's devices are read, each as an X instance for ngspice} -body {
    lassign [manchester::read_cdl [file join $root cdl apsis_mcc4_1.cdl]] devices spice
    list [llength $devices] [llength [regexp -all -inline -line {^XM\S+ } $spice]] [lindex [split $spice \n] 0]
} -result {55 55 {.subckt apsis_mcc4_1 CLK CI P0 P1 P2 P3 G0 G1 G2 G3 CO0 CO1 CO2 CO3 VDD VSS}}

test cdl-port-order {a schematic with CO0 and CO1 exchanged in its ports fails} -body {
    manchester::read_cdl [cdl_copy "G3 CO0 CO1 CO2" "G3 CO1 CO0 CO2"]
} -returnCodes error -match glob -result {*has ports '*', the bench drives '*'}

test cdl-garbled {a device line without its length fails, naming the line} -body {
    manchester::read_cdl [cdl_copy "MN0 CLKN CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1" "MN0 CLKN CLK VSS VSS sg13_lv_nmos w=420.00n ng=1"]
} -returnCodes error -match glob -result {*line * not a device line the bench reads: MN0*}

test cdl-missing {a missing schematic fails} -body {
    manchester::read_cdl [file join $scratch none.cdl]
} -returnCodes error -match glob -result {manchester: schematic *none.cdl not found}

test cdl-switching {the switching-point copy takes the CO3 inverter's widths} -body {
    lassign [manchester::read_cdl [file join $root cdl apsis_mcc4_1.cdl]] devices spice
    lrange [split [manchester::switching $devices] \n] 1 2
} -match glob -result {{XMN* out out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1} {XMP* out out vdd vdd sg13_lv_pmos w=0.62u l=0.13u ng=1}}

test cdl-switching-missing {a schematic without the CO3 inverter's PMOS fails} -body {
    lassign [manchester::read_cdl [cdl_copy "CO3 N3 VDD VDD" "CO3 N2 VDD VDD"]] devices spice
    manchester::switching $devices
} -returnCodes error -result {manchester: the schematic has 0 sg13_lv_pmos devices from N3 to CO3, not 1}

# the model's chain on the schematic against hand sums. With 1 kOhm um and
# 1 fF/um for one side of an on NMOS alone: R = 1/1.62 + 1/1.16, 1/0.82,
# 1/0.59, 1/0.42, 1/0.30; C = 1.16 + 0.82, 0.82 + 0.59, 0.59 + 0.42,
# 0.42 + 0.30, 0.30. With 1 fF/um of gate alone each carry node holds its
# inverter, 0.30 + 0.62 um.
test model-chain-on {the chain's R and C from the schematic with on devices alone} -body {
    lassign [manchester::read_cdl [file join $root cdl apsis_mcc4_1.cdl]] devices spice
    lassign [manchester::chain $devices {r_kohm_um 1.0 c_n_on 1.0 c_n_off 0.0 c_p_off 0.0 c_gate 0.0}] r c
    list [lmap value $r {format %.4f $value}] [lmap value $c {format %.2f $value}]
} -result {{1.4794 1.2195 1.6949 2.3810 3.3333} {1.98 1.41 1.01 0.72 0.30}}

test model-chain-gates {each carry node holds its output inverter's gates} -body {
    lassign [manchester::read_cdl [file join $root cdl apsis_mcc4_1.cdl]] devices spice
    lassign [manchester::chain $devices {r_kohm_um 1.0 c_n_on 0.0 c_n_off 0.0 c_p_off 0.0 c_gate 1.0}] r c
    lmap value $c {format %.2f $value}
} -result {0.00 0.92 0.92 0.92 0.92}

# hand sum: 1.4794 x 1.98 + 2.6989 x 1.41 + 4.3938 x 1.01 + 6.7748 x 0.72
# + 10.1081 x 0.30 = 2.9292 + 3.8054 + 4.4377 + 4.8779 + 3.0324 = 19.083
test model-delay-hand {the model's delay on the schematic equals the hand sum} -body {
    lassign [manchester::read_cdl [file join $root cdl apsis_mcc4_1.cdl]] devices spice
    format %.2f [manchester::model_delay $devices {r_kohm_um 1.0 c_n_on 1.0 c_n_off 0.0 c_p_off 0.0 c_gate 0.0}]
} -result [format %.2f [expr {0.69 * 19.083}]]

test model-role {each sized device takes its power of k, and the rest none} -body {
    lmap device {
        {MN1 FOOT CLKN VSS VSS sg13_lv_nmos 0.81 0.13}
        {MN3 NI CI FOOT VSS sg13_lv_nmos 0.58 0.13}
        {MN5 N0 T0 NI VSS sg13_lv_nmos 0.82 0.13}
        {MN10 N1 G1 FOOT VSS sg13_lv_nmos 0.59 0.13}
        {MN25 CO0 N0 VSS VSS sg13_lv_nmos 0.30 0.13}
        {MP30 N0 CO0 VDD VDD sg13_lv_pmos 0.15 0.50}
    } {manchester::role $device}
} -result {{foot 5} {ci 4} {pass0 3} {generate1 2} {} {}}

test model-resized-equal {at k = 1 every scaled device is the minimum width} -body {
    lassign [manchester::read_cdl [file join $root cdl apsis_mcc4_1.cdl]] devices spice
    set widths {}
    foreach device [manchester::resized $devices 1.0] {
        lassign $device name d g s b model w
        if {$d in {FOOT NI} || [string match T* $g] || ($s eq "FOOT" && [string match G* $g])} {
            lappend widths [format %.2f $w]
        }
    }
    lsort -unique $widths
} -result 0.30

test model-no-foot {a schematic without the foot fails the model} -body {
    lassign [manchester::read_cdl [cdl_copy "FOOT CLKN VSS VSS" "FOOT CLK VSS VSS"]] devices spice
    manchester::chain $devices {r_kohm_um 1.0 c_n_on 1.0 c_n_off 0.0 c_p_off 0.0 c_gate 0.0}
} -returnCodes error -result {manchester: the schematic has no foot device on the chain}

# ngspice: the device figures at both corners, the schematic at both
# corners, and backward conduction caught
test devices-run {the device deck runs at tt and ss and its second calculations agree} -body {
    set out {}
    foreach corner {tt ss} {
        set figures [manchester::devices $corner [file join $scratch devices $corner]]
        lappend out [expr {[dict get $figures r_kohm_um] > 1.0 && [dict get $figures r_kohm_um] < 10.0}]
    }
    set out
} -result {1 1}

test schematic-run {the schematic evaluates correctly at tt and ss, with every margin held} -body {
    set out {}
    foreach corner {tt ss} {
        lassign [manchester::schematic $corner [file join $scratch schematic $corner]] figures failures
        lappend out [dict get $figures logic_errors] $failures
    }
    set out
} -result {0 {} 0 {}}

# the same bench on the extracted cell, which holds case 1 (P1 = G1 = 1 with
# CO0 low) for the logic check, whose vectors signoff samples
test extracted-run {the extracted section evaluates correctly at tt and ss, case 1 included, with every margin held} -body {
    set manchester::netlist [file join $root build extracted apsis_mcc4_1.spice]
    set out {}
    foreach corner {tt ss} {
        lassign [manchester::schematic $corner [file join $scratch extracted $corner]] figures failures
        lappend out [dict get $figures logic_errors] $failures
    }
    set manchester::netlist ""
    set out
} -result {0 {} 0 {}}

test extracted-missing {a missing extracted netlist fails} -body {
    set manchester::netlist [file join $scratch none.spice]
    set code [catch {manchester::schematic tt [file join $scratch none]} message]
    set manchester::netlist ""
    list $code $message
} -match glob -result {1 {*netlist*not found*}}

test schematic-backward-conduction {pass transistors driven by P itself fail, with the cycle of case 1 named} -body {
    set copy [file join $scratch backward]
    file mkdir [file join $copy cdl]
    file copy -force [file join $root cdl apsis_mcc4_1.cdl] [file join $copy cdl]
    exec patch --no-backup-if-mismatch -s -p1 -d $copy -i [file join $cases backward_conduction.patch]
    set manchester::schematic [file join $copy cdl apsis_mcc4_1.cdl]
    lassign [manchester::schematic tt [file join $scratch backward tt]] figures failures
    set manchester::schematic [file join $root cdl apsis_mcc4_1.cdl]
    lsearch -inline $failures {cycle p1g1:*}
} -result {cycle p1g1: CO0 is 1.200 V at the end of evaluation, where it must be 0}

file delete -force $scratch

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "manchester.test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
