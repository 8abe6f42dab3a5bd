#!/usr/bin/env tclsh
# usage: tclsh bench/elmore_post.tcl [LOG]
# LOG is the ngspice output of bench/elmore.sp, run.log in $SIGNOFF_DIR unless given.

source [file join [file dirname [file normalize [info script]]] manchester.tcl]

namespace eval mcc_elmore {
    variable nodes {NI N0 N1 N2 N3}
    variable measured {vdd_v r_mean ci_n3 ci_co3 pre_ni pre_n0 pre_n1 pre_n2 pre_n3
        q_ni q_n0 q_n1 q_n2 q_n3 q_n_off q_n_on q_p_off q_inv}

    # every node must be precharged to 90% of the supply when CLK falls
    variable precharge_level 0.9

    # bounds of each measured node capacitance over the sum of its device
    # figures. The measurement also holds the wiring of the extracted cell
    # and the charge of the 0.50 um keeper's gate, which the sum takes as a
    # minimum-length drain (0.2 fF of the 0.25 to 0.3 fF by which a carry
    # node of the schematic exceeds its sum), so the upper bound is the wider.
    # The schematic lies at 1.01 to 1.10, where a factor of 2 either way
    # falls outside.
    variable sum_low 0.8
    variable sum_high 1.6
}

proc mcc_elmore::fail {message} {
    error "elmore: $message"
}

proc mcc_elmore::positive {result name} {
    set value [dict get $result $name]
    if {$value <= 0} {
        fail "$name is $value, not above 0"
    }
    return $value
}

# the figures in print order and the failures of one run; R in kOhm, C in
# fF, delays in ps
proc mcc_elmore::evaluate {log} {
    variable nodes
    variable measured
    variable precharge_level
    variable sum_low
    variable sum_high

    set result [manchester::parse $log $measured "elmore: the run"]
    foreach name {vdd_v r_mean ci_n3 ci_co3 q_n_off q_n_on q_p_off q_inv} {
        positive $result $name
    }
    set vdd [dict get $result vdd_v]

    # Example 7.4 from the model's own arithmetic
    set figures [list equal_rc [elmore::rc 6 1.0] k12_rc [elmore::rc 6 1.2] k15_rc [elmore::rc 6 1.5]]

    # the device figures at this corner, per micron
    set device [dict create \
        r_kohm_um [expr {[dict get $result r_mean] / 1e3}] \
        c_n_off [expr {[dict get $result q_n_off] / $vdd * 1e15}] \
        c_n_on [expr {[dict get $result q_n_on] / $vdd / 2 * 1e15}] \
        c_p_off [expr {[dict get $result q_p_off] / $vdd * 1e15}] \
        c_gate [expr {[dict get $result q_inv] / $vdd / 2 * 1e15}] \
    ]
    lappend figures r_kohm_um [dict get $device r_kohm_um]

    # R of the device figure over each device's width, and the device sum
    # of the model in place of the measured C as the second calculation
    lassign [manchester::read_cdl $manchester::schematic] devices spice
    lassign [manchester::chain $devices $device] resistances sums
    set capacitances {}
    foreach node $nodes r $resistances {
        set name [string tolower $node]
        lappend figures r_${name}_kohm $r
        lappend capacitances [expr {-[dict get $result q_$name] / $vdd * 1e15}]
    }

    set failures {}
    foreach node $nodes c $capacitances sum $sums {
        set name [string tolower $node]
        lappend figures c_${name}_ff $c c_sum_${name}_ff $sum
        set ratio [expr {$c / $sum}]
        if {$ratio < $sum_low || $ratio > $sum_high} {
            lappend failures [format "%s is %.3f fF, %.3f times the %.3f fF of its device figures, outside %.1f to %.1f" \
                $node $c $ratio $sum $sum_low $sum_high]
        }
    }
    foreach node $nodes {
        set level [dict get $result pre_[string tolower $node]]
        if {$level < $precharge_level * $vdd} {
            lappend failures [format "%s is %.3f V when CLK falls, below %.0f%% of the supply" \
                $node $level [expr {100 * $precharge_level}]]
        }
    }
    if {$failures ne {}} {
        return [list $figures $failures]
    }

    # kOhm times fF is ps
    set model [elmore::delay $resistances $capacitances]
    set ngspice [expr {[dict get $result ci_n3] * 1e12}]
    lappend figures model_ps $model model_sum_ps [elmore::delay $resistances $sums] \
        ci_n3_ps $ngspice ci_co3_ps [expr {[dict get $result ci_co3] * 1e12}] \
        mcc_ratio [expr {$ngspice / $model}]
    return [list $figures $failures]
}

proc mcc_elmore::main {argv} {
    global env
    if {[catch {char::bench_log $argv "tclsh bench/elmore_post.tcl \[LOG\]"} path]} {
        fail $path
    }
    lassign [evaluate [char::read_file $path "elmore: ngspice output"]] figures failures
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    if {$failures ne {}} {
        fail [join $failures "\nelmore: "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mcc_elmore::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
