#!/usr/bin/env tclsh
# usage: tclsh bench/chain.tcl NAME...
# Writes bench/chain_NAME.sp for each chain named.

source [file join [file dirname [file normalize [info script]]] patterns.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

namespace eval chain {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable width 8
    variable step_ns 6.0
    variable ramp_ns 0.05

    # wiring on every carry between two cells, and the load on every output
    variable carry_wiring_ff 2
    variable output_load_ff 5

    # largest time step in ngspice, set from the step study in doc/noise_study.rst
    variable maximum_step_ps 20

    variable chains {
        famir  {kind plain cell apsis_famir_1}
        fa28   {kind plain cell apsis_fa28_1}
        fatg   {kind plain cell apsis_fatg_1}
        fapair {kind pair even apsis_faeven_1 odd apsis_faodd_1}
        kit    {kind kit}
    }
}

# input states in order, one per pattern step: bit 0 through the eight codes
# of A, B and CI in Gray order and back with the other bits at 0, then the
# ripple pattern of Example 7.1 from 0 and back, and its inverse from all
# ones and back
proc chain::states {} {
    variable width
    set zero [string repeat 0 $width]
    set one [string repeat 1 $width]
    set states {}
    set gray {000 001 011 010 110 111 101 100}
    foreach code [concat $gray [lrange [lreverse $gray] 1 end]] {
        lassign [split $code ""] a b ci
        lappend states [list a [string range $zero 1 end]$a b [string range $zero 1 end]$b ci $ci]
    }
    set ripple [patterns::chosen]
    lappend states $ripple [list a $zero b $zero ci 0] [list a $one b $one ci 1] \
        [patterns::inverse $ripple] [list a $one b $one ci 1]
    return $states
}

# the forward steps of the ripple pattern and of its inverse
proc chain::ripple_steps {} {
    set states [states]
    set ripple [patterns::chosen]
    return [list [lsearch -exact $states $ripple] [lsearch -exact $states [patterns::inverse $ripple]]]
}

# sum and carry of a state, as bits
proc chain::expected {state} {
    variable width
    set a [scan [dict get $state a] %b]
    set b [scan [dict get $state b] %b]
    set total [expr {$a + $b + [dict get $state ci]}]
    set result [dict create co [expr {($total >> $width) & 1}]]
    for {set bit 0} {$bit < $width} {incr bit} {
        dict set result s$bit [expr {($total >> $bit) & 1}]
    }
    return $result
}

# a driver input's PWL: the inverter drivers invert, so the source gives the
# complement of the input's level in each step
proc chain::pwl {states key bit} {
    variable step_ns
    variable ramp_ns
    set points {}
    set previous ""
    set index 0
    foreach state $states {
        set word [dict get $state $key]
        set level [expr {$key eq "ci" ? $word : [string index $word end-$bit]}]
        set value [expr {$level ? "0" : "{vdd}"}]
        set time [expr {$index * $step_ns}]
        if {$previous eq ""} {
            lappend points "0 $value"
        } elseif {$value ne $previous} {
            lappend points [format "%.3fn %s" $time $previous] [format "%.3fn %s" [expr {$time + $ramp_ns}] $value]
        }
        set previous $value
        incr index
    }
    return "pwl([join $points { }])"
}

proc chain::inputs {} {
    variable width
    set inputs {ci}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend inputs a$bit b$bit
    }
    return $inputs
}

# one sg13g2_inv_1 per input, on the drivers' own supply sense
proc chain::driver_lines {} {
    lmap input [inputs] {string cat "Xd_$input $input in_$input vdd_drivers vss_rail sg13g2_inv_1"}
}

proc chain::cells {name} {
    variable chains
    variable width
    set chain [dict get $chains $name]
    set lines {}
    for {set bit 0} {$bit < $width} {incr bit} {
        set carry_in [expr {$bit == 0 ? "ci" : "c$bit"}]
        set carry_out [expr {$bit == $width - 1 ? "co" : "c[expr {$bit + 1}]"}]
        switch -- [dict get $chain kind] {
            plain {
                lappend lines "X$bit a$bit b$bit $carry_in s$bit $carry_out vdd_chain vss_rail [dict get $chain cell]"
            }
            pair {
                # even bits give the carry inverted and odd bits take it so
                set cell [dict get $chain [expr {$bit % 2 ? "odd" : "even"}]]
                lappend lines "X$bit a$bit b$bit $carry_in s$bit $carry_out vdd_chain vss_rail $cell"
            }
            kit {
                lappend lines "Xp$bit p$bit a$bit b$bit vdd_chain vss_rail sg13g2_xor2_1" \
                    "Xs$bit s$bit p$bit $carry_in vdd_chain vss_rail sg13g2_xor2_1" \
                    "Xg$bit g$bit a$bit b$bit vdd_chain vss_rail sg13g2_nand2_1" \
                    "Xt$bit t$bit p$bit $carry_in vdd_chain vss_rail sg13g2_nand2_1" \
                    "Xc$bit $carry_out g$bit t$bit vdd_chain vss_rail sg13g2_nand2_1"
            }
        }
    }
    return $lines
}

# the chain's cells, drivers left out
proc chain::masters {name} {
    set masters {}
    foreach line [cells $name] {
        lappend masters [lindex $line end]
    }
    return $masters
}

# a cell's area from the SIZE of its LEF, the library's or the kit's
proc chain::area {master} {
    variable root
    if {[string match apsis_* $master]} {
        set path [file join $root lef $master.lef]
    } else {
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    }
    if {![file exists $path]} {
        error "chain: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first "MACRO $master\n" $text]
    if {$start < 0 || ![regexp -start $start {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "chain: $path gives no SIZE of $master"
    }
    return [expr {$width * $height}]
}

proc chain::deck {name} {
    variable chains
    variable width
    variable step_ns
    variable maximum_step_ps
    if {![dict exists $chains $name]} {
        error "chain: no chain $name (known: [join [dict keys $chains] {, }])"
    }
    set chain [dict get $chains $name]
    set states [states]
    set what [expr {[dict get $chain kind] eq "kit" ? "the kit composition of sg13g2_xor2_1 and sg13g2_nand2_1" :
        [dict get $chain kind] eq "pair" ? "apsis_faeven_1 and apsis_faodd_1" : [dict get $chain cell]}]
    set stop [expr {[llength $states] * $step_ns}]

    set lines [list "chain_$name, generated by bench/chain.tcl: 8-bit ripple chain of $what behind the rail impedance of the specification" \
        "* [llength $states] pattern steps of $step_ns ns" \
        ".options reltol=1e-4" "" \
        "* rails: 1 Ohm and 1 nH on each, 10 pF of decoupling with 1 Ohm" \
        "Vsupply vdd_ideal 0 {vdd}" "Rvdd vdd_ideal vdd_series 1" "Lvdd vdd_series vdd_rail 1n" \
        "Rvss vss_series 0 1" "Lvss vss_rail vss_series 1n" "Cdecap vdd_rail decap 10p" "Rdecap decap vss_rail 1" "" \
        "* current senses: ngspice gives the current into the + node, which here" \
        "* is the current that the chain and the drivers draw" \
        "Vchain vdd_rail vdd_chain 0" "Vdrivers vdd_rail vdd_drivers 0" "" \
        "* drivers on the chain's rails, with the stimulus on the chain's VSS"]
    lappend lines {*}[driver_lines]
    foreach input [inputs] {
        if {$input eq "ci"} {
            lappend lines "Vin_ci in_ci vss_rail [pwl $states ci 0]"
        } else {
            lappend lines "Vin_$input in_$input vss_rail [pwl $states [string index $input 0] [string range $input 1 end]]"
        }
    }

    variable carry_wiring_ff
    variable output_load_ff
    lappend lines "" "* chain, $output_load_ff fF on every sum and the carry out, $carry_wiring_ff fF on every carry between cells"
    lappend lines {*}[cells $name]
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend lines "Cs$bit s$bit vss_rail ${output_load_ff}f"
    }
    lappend lines "Cco co vss_rail ${output_load_ff}f"
    for {set bit 1} {$bit < $width} {incr bit} {
        lappend lines "Cc$bit c$bit vss_rail ${carry_wiring_ff}f"
    }

    set saved [list i(Vchain) i(Vdrivers) v(vdd_rail) v(vss_rail) v(a0)]
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend saved v(s$bit)
    }
    lappend saved v(co)
    lappend lines "" [format ".tran 1p %.1fn 0 %dp" $stop $maximum_step_ps] "" \
        ".control" "set num_threads=1" "set rndseed=1" "run" "set wr_singlescale" "set wr_vecnames" \
        "wrdata chain.dat [join $saved]" ".endc" "" ".end"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        foreach name $argv {
            set path [file join $chain::root bench chain_$name.sp]
            set channel [open $path w]
            puts -nonewline $channel [chain::deck $name]
            close $channel
            puts "chain: wrote $path"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
