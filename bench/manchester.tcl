#!/usr/bin/env tclsh
# usage: tclsh bench/manchester.tcl devices|model|schematic [-cdl PATH] [-netlist PATH] [-run DIR] [CORNER ...]
#
# devices: on-resistance and node capacitance of sg13_lv_nmos and
#   sg13_lv_pmos per micron (bench/mcc_devices.sp)
# model: the Elmore delay of apsis_mcc4_1 from CI to carry node 3 over the
#   sizing factor k, and for the schematic as drawn
# schematic: bench/mcc_schematic.sp on cdl/apsis_mcc4_1.cdl; fails on any
#   wrong output, low keeper level, charge-sharing dip below the switching
#   point or late precharge

package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] char characterise.tcl]
source [file join $char::root model elmore.tcl]

namespace eval manchester {
    variable bench [file dirname [file normalize [info script]]]
    variable root [file dirname $bench]
    variable cell apsis_mcc4_1
    variable schematic [file join $root cdl apsis_mcc4_1.cdl]
    variable netlist ""
    variable ports {CLK CI P0 P1 P2 P3 G0 G1 G2 G3 CO0 CO1 CO2 CO3 VDD VSS}
    variable inputs {CI P0 P1 P2 P3 G0 G1 G2 G3}
    variable nodes {NI N0 N1 N2 N3}
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }

    # the clock (ns): CLK high for the first 1.2 ns of 3.0 ns, the block's
    # precharge phase and the 1.8 ns of evaluation that the characteriser's
    # constraints take (the block's period at ss is 3.1 ns). Inputs
    # change 0.2 ns after CLK rises, as a register's output would, and a late
    # input rises 0.3 ns after CLK falls.
    variable period 3.0
    variable high 1.2
    variable slew 0.1
    variable launch 0.2
    variable late 0.3

    # levels, in fractions of the supply
    variable logic_high 0.9
    variable logic_low 0.1
    variable keeper_level 0.9
    variable precharge_level 0.9

    # second calculations of the device figures must agree within these
    # fractions: the capacitor discharged through the pass transistor, and
    # the off drain discharged by a constant current
    variable resistance_tolerance 0.10
    variable capacitance_tolerance 0.05

    # sizing sweep of the model: the minimum device at the output (um), and
    # the least ratio of the delay cut to the width added by one step of k.
    # The chain is only part of the section's delay (the clock inverter, foot,
    # keeper and output inverter make up the rest), so a step must cut the
    # chain's delay by twice the share of width it adds to the section.
    variable minimum_width 0.30
    variable sweep {1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0}
    variable step_ratio 2.0
}

# model section, temperature and supply of a corner of the characteriser
proc manchester::corner {name} {
    if {![dict exists $char::corners $name]} {
        error "manchester: no corner $name (corners: [dict keys $char::corners])"
    }
    set corner [dict get $char::corners $name]
    return [list [dict get $corner section] [dict get $corner temp] [dict get $corner vdd]]
}

# ngspice's name = value lines; every required name must be there and a number
proc manchester::parse {log required where} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set result [string tolower $name] $value
        } elseif {[regexp {^\s*(\w+)\s*=\s*failed} $line -> name]} {
            dict set result [string tolower $name] failed
        }
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "$where: no $name in the ngspice output"
        }
        if {![string is double -strict [dict get $result $name]]} {
            error "$where: $name is [dict get $result $name], not a number"
        }
    }
    return $result
}

proc manchester::substitute {text pattern replacement} {
    set found [regsub -all -line -- $pattern $text $replacement text]
    if {$found != 1} {
        error "manchester: $found deck lines match $pattern, not 1"
    }
    return $text
}

# the deck at a corner, with the kit's models by their full path as the
# characteriser's decks take them
proc manchester::set_corner {deck corner} {
    lassign [corner $corner] section temp vdd
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set deck [substitute $deck {^\.lib cornerMOSlv\.lib mos_tt$} ".lib $models $section"]
    set deck [substitute $deck {^\.temp .*$} ".temp $temp"]
    return [substitute $deck {^\.param vdd=.*$} ".param vdd=$vdd"]
}

# device figures
# per micron of width: linearized on-resistance (kOhm um) over the discharge
# from the supply to half of it, and the charge over the swing (fF/um) of an
# off NMOS drain, one side of an on NMOS, an off PMOS drain, and a gate
# (NMOS and PMOS of an inverter, per micron of the two)
proc manchester::device_figures {result vdd} {
    variable resistance_tolerance
    variable capacitance_tolerance
    set figures [dict create \
        r_kohm_um [expr {[dict get $result r_mean] / 1e3}] \
        r_rc_kohm_um [expr {[dict get $result t_rc] / (log(2) * 0.3e-12) / 1e3}] \
        c_n_off [expr {[dict get $result q_n_off] / $vdd * 1e15}] \
        c_n_on [expr {[dict get $result q_n_on] / $vdd / 2 * 1e15}] \
        c_p_off [expr {[dict get $result q_p_off] / $vdd * 1e15}] \
        c_gate [expr {[dict get $result q_inv] / $vdd / 2 * 1e15}] \
        c_sunk [expr {1e-6 * [dict get $result t_sunk] / ($vdd - 0.05) * 1e15}] \
    ]
    dict for {name value} $figures {
        if {$value <= 0} {
            error "manchester: device figure $name is $value, not above 0"
        }
    }
    set r [dict get $figures r_kohm_um]
    set r_rc [dict get $figures r_rc_kohm_um]
    if {abs($r_rc / $r - 1.0) > $resistance_tolerance} {
        error [format "manchester: on-resistance %.3f kOhm um from the sweep against %.3f from the RC discharge" $r $r_rc]
    }
    set c [dict get $figures c_n_off]
    set c_sunk [dict get $figures c_sunk]
    if {abs($c_sunk / $c - 1.0) > $capacitance_tolerance} {
        error [format "manchester: off drain %.3f fF/um from the charge against %.3f from the constant current" $c $c_sunk]
    }
    return $figures
}

proc manchester::devices {corner run} {
    variable bench
    lassign [corner $corner] section temp vdd
    set deck [set_corner [char::read_file [file join $bench mcc_devices.sp] "manchester: deck"] $corner]
    set deck [substitute $deck {^dc Vdrain .*$} \
        "dc Vdrain [expr {$vdd / 2}] $vdd [expr {$vdd / 120}]"]
    set log [char::run_spice $run $deck]
    set result [parse $log {r_mean q_n_off q_n_on q_p_off q_inv t_rc t_sunk} "devices $corner"]
    return [device_figures $result $vdd]
}

# schematic
# device records {name drain gate source bulk model width_um} of the
# section's CDL, and its ngspice text with every device an X instance
proc manchester::read_cdl {path} {
    variable cell
    variable ports
    set text [char::read_file $path "manchester: schematic"]
    set pattern "(?wi)^\\.subckt\\s+$cell\\s+(\[^\\n\]*)\\n(.*?)^\\.ends"
    if {![regexp -indices $pattern $text -> pins_at body_at]} {
        error "$path has no complete .SUBCKT $cell"
    }
    set pins [regexp -all -inline {\S+} [string range $text {*}$pins_at]]
    if {$pins ne $ports} {
        error "$path: $cell has ports '$pins', the bench drives '$ports'"
    }
    set number [regexp -all {\n} [string range $text 0 [lindex $body_at 0]]]
    set devices {}
    set spice [list ".subckt $cell $pins"]
    foreach line [split [string range $text {*}$body_at] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {![regexp {^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+w=([0-9.]+)n\s+l=([0-9.]+)n\s+ng=1$} \
                $line -> device d g s b model width length]} {
            error "$path line $number: not a device line the bench reads: $line"
        }
        lappend devices [list $device $d $g $s $b $model [expr {$width / 1000.0}] [expr {$length / 1000.0}]]
        lappend spice "X$line"
    }
    lappend spice .ends
    return [list $devices [join $spice \n]]
}

# the output inverter of CO3, tied input to output
proc manchester::switching {devices} {
    set lines [list ".subckt switching out vdd vss"]
    foreach model {sg13_lv_nmos sg13_lv_pmos} rail {vss vdd} {
        set found {}
        foreach device $devices {
            lassign $device name d g s b type width length
            if {$type eq $model && $d eq "CO3" && $g eq "N3"} {
                lappend found $device
            }
        }
        if {[llength $found] != 1} {
            error "manchester: the schematic has [llength $found] $model devices from N3 to CO3, not 1"
        }
        lassign [lindex $found 0] name d g s b type width length
        lappend lines "X$name out out $rail $rail $model w=${width}u l=${length}u ng=1"
    }
    lappend lines .ends
    return [join $lines \n]
}

# CO_k = G_k | P_k & C_k-1 during evaluation, with C_-1 = CI
proc manchester::carries {code} {
    variable inputs
    foreach pin $inputs {
        if {![dict exists $code $pin]} {
            error "manchester: code '$code' has no $pin"
        }
        if {[dict get $code $pin] ni {0 1}} {
            error "manchester: $pin = [dict get $code $pin] in code '$code'"
        }
    }
    set carry [dict get $code CI]
    set result {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set carry [expr {[dict get $code G$bit] | ([dict get $code P$bit] & $carry)}]
        dict set result CO$bit $carry
    }
    return $result
}

proc manchester::code {args} {
    variable inputs
    set code {}
    foreach pin $inputs { dict set code $pin 0 }
    foreach {pin value} $args { dict set code $pin $value }
    return $code
}

# the input list, one cycle each: name, kind, code (the levels in evaluation)
# and the pins that rise late, after CLK falls
proc manchester::cycles {} {
    set all_g [code G0 1 G1 1 G2 1 G3 1 CI 1]
    set list [list \
        [list reset static [code] {}] \
        [list discharge static $all_g {}] \
        [list recharge static [code] {}] \
    ]

    # every P and G code of each bit, the bits below propagating
    for {set bit 0} {$bit < 4} {incr bit} {
        foreach {p g} {0 0 1 0 0 1 1 1} {
            foreach ci {0 1} {
                set code [code CI $ci P0 1 P1 1 P2 1 P3 1]
                dict set code P$bit $p
                dict set code G$bit $g
                lappend list [list bit${bit}_p${p}g${g}_ci$ci static $code {}]
            }
        }
    }

    # second review, case 1
    lappend list [list p1g1 static [code P1 1 G1 1] {}]

    # CLK to CO3 through the chain, and the full ripple from CI
    lappend list [list g0_chain static [code G0 1 P1 1 P2 1 P3 1] {}]
    lappend list [list ripple ripple [code CI 1 P0 1 P1 1 P2 1 P3 1] CI]

    # charge sharing, after a cycle that discharges every node and the chain's
    # input node: a P rising onto precharged nodes (P0 first, onto the input
    # node the discharge left), a G rising with its P high (its pass
    # transistor opens one NOR delay later), and a P and G rising together
    lappend list [list discharge_2 static $all_g {}]
    for {set bit 0} {$bit < 4} {incr bit} {
        set code [code]
        for {set below 0} {$below <= $bit} {incr below} { dict set code P$below 1 }
        lappend list [list share_p$bit share $code P$bit]
    }
    for {set bit 1} {$bit < 4} {incr bit} {
        lappend list [list share_g$bit share [code P0 1 P1 1 P2 1 P3 1 G$bit 1] G$bit]
    }
    for {set bit 1} {$bit < 4} {incr bit} {
        set code [code P0 1 P1 1 P2 1 P3 1 G$bit 1]
        lappend list [list share_pg$bit share $code [list P$bit G$bit]]
    }
    return $list
}

proc manchester::cycle_index {cycles name} {
    set index 0
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq $name} { return $index }
        incr index
    }
    error "manchester: no cycle $name"
}

proc manchester::ns {value} {
    return [format %.4gn $value]
}

# PWL source, edges of the given slew at the given times
proc manchester::source {name node events vdd} {
    variable slew
    set points [list 0 [expr {[lindex $events 1] * $vdd}]]
    set level [lindex $events 1]
    foreach {time value} [lrange $events 2 end] {
        if {$value == $level} continue
        lappend points [ns $time] [expr {$level * $vdd}] [ns [expr {$time + $slew}]] [expr {$value * $vdd}]
        set level $value
    }
    set lines [list "$name $node 0 pwl([lrange $points 0 3]"]
    foreach {time value} [lrange $points 4 end] {
        lappend lines "+ $time $value"
    }
    lset lines end "[lindex $lines end])"
    return [join $lines \n]
}

# measurement names
proc manchester::end_name {index pin} { return c${index}_end_[string tolower $pin] }
proc manchester::precharged_name {index signal} { return c${index}_pre_[string tolower $signal] }
proc manchester::min_name {index node} { return c${index}_min_[string tolower $node] }

proc manchester::stimulus {cycles vdd} {
    variable inputs
    variable nodes
    variable period
    variable high
    variable slew
    variable launch
    variable late
    set count [llength $cycles]
    set lines {}

    # CLK high first in every cycle
    set events {0 1}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$index * $period}]
        if {$index > 0} { lappend events $start 1 }
        lappend events [expr {$start + $high}] 0
    }
    lappend lines [source Vclk clk $events $vdd]

    foreach pin $inputs {
        set events {0 0}
        set index 0
        foreach cycle $cycles {
            lassign $cycle name kind code rising
            set start [expr {$index * $period}]
            set value [dict get $code $pin]
            if {$pin in $rising} {
                if {$value != 1} {
                    error "manchester: cycle $name has $pin rising late, so $pin must be 1 in its code"
                }
                lappend events [expr {$start + $launch}] 0 [expr {$start + $high + $late}] 1
            } else {
                lappend events [expr {$start + $launch}] $value
            }
            incr index
        }
        lappend lines [source V[string tolower $pin] [string tolower $pin] $events $vdd]
    }

    # levels at the end of precharge and of evaluation, and each node's
    # lowest level in evaluation
    set index 0
    foreach cycle $cycles {
        set start [expr {$index * $period}]
        set precharged [expr {$start + $high}]
        set evaluated [expr {$start + $period - 0.02}]
        foreach node $nodes {
            lappend lines ".meas tran [precharged_name $index $node] find v(x1.[string tolower $node]) at=[ns $precharged]"
            lappend lines ".meas tran [min_name $index $node] min v(x1.[string tolower $node]) from=[ns $precharged] to=[ns $evaluated]"
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines ".meas tran [precharged_name $index CO$bit] find v(co$bit) at=[ns $precharged]"
            lappend lines ".meas tran [end_name $index CO$bit] find v(co$bit) at=[ns $evaluated]"
        }
        incr index
    }

    # delays: CI to CO3 and carry node 3 in the ripple, CLK to CO3 through
    # the chain from node 0, CLK to each CO of a node that its G discharges
    set ripple [expr {[cycle_index $cycles ripple] * $period + $high + $late - 0.05}]
    lappend lines ".meas tran ci_co3 trig v(ci) val={vdd/2} rise=1 td=[ns $ripple] targ v(co3) val={vdd/2} rise=1 td=[ns $ripple]"
    lappend lines ".meas tran ci_n3 trig v(ci) val={vdd/2} rise=1 td=[ns $ripple] targ v(x1.n3) val={vdd/2} fall=1 td=[ns $ripple]"
    set chain [expr {[cycle_index $cycles g0_chain] * $period + $high - 0.05}]
    lappend lines ".meas tran clk_co3 trig v(clk) val={vdd/2} fall=1 td=[ns $chain] targ v(co3) val={vdd/2} rise=1 td=[ns $chain]"
    set discharge [expr {[cycle_index $cycles discharge] * $period + $high - 0.05}]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines ".meas tran clk_co${bit}_g trig v(clk) val={vdd/2} fall=1 td=[ns $discharge] targ v(co$bit) val={vdd/2} rise=1 td=[ns $discharge]"
    }

    # precharge time of every node from its discharge
    set recharge [expr {[cycle_index $cycles recharge] * $period - 0.05}]
    foreach node $nodes {
        set name precharge_[string tolower $node]
        lappend lines ".meas tran $name trig v(clk) val={vdd/2} rise=1 td=[ns $recharge] targ v(x1.[string tolower $node]) val={0.9*vdd} rise=1 td=[ns $recharge]"
    }
    lappend lines ".meas tran vm find v(vm) at=0.5n"

    set stop [expr {$count * $period}]
    lappend lines ".tran 10p [ns $stop]"
    return [join $lines \n]
}

proc manchester::required {cycles} {
    variable nodes
    set names {}
    for {set index 0} {$index < [llength $cycles]} {incr index} {
        foreach node $nodes {
            lappend names [precharged_name $index $node] [min_name $index $node]
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend names [precharged_name $index CO$bit] [end_name $index CO$bit]
        }
    }
    lappend names ci_co3 ci_n3 clk_co3 clk_co0_g clk_co1_g clk_co2_g clk_co3_g vm
    foreach node $nodes {
        lappend names precharge_[string tolower $node]
    }
    return $names
}

# the judgement of one corner's measurements: figures in order, then the
# failures; levels in V, delays in ps
proc manchester::judge {cycles result vdd} {
    variable nodes
    variable logic_high
    variable logic_low
    variable keeper_level
    variable precharge_level
    variable high

    foreach name [required $cycles] {
        if {![dict exists $result $name]} {
            error "manchester: no $name in the measurements"
        }
        if {![string is double -strict [dict get $result $name]]} {
            error "manchester: $name is [dict get $result $name], not a number"
        }
    }

    set failures {}
    set errors 0
    set high_min {}
    set low_max {}
    set keeper {}
    set share {}
    set precharged {}
    set vm [dict get $result vm]

    set index 0
    foreach cycle $cycles {
        lassign $cycle name kind code rising
        set expected [carries $code]
        for {set bit 0} {$bit < 4} {incr bit} {
            set level [dict get $result [end_name $index CO$bit]]
            if {[dict get $expected CO$bit]} {
                if {$high_min eq {} || $level < [lindex $high_min 0]} {
                    set high_min [list $level $name CO$bit]
                }
                if {$level < $logic_high * $vdd} {
                    incr errors
                    lappend failures [format "cycle %s: CO%d is %.3f V at the end of evaluation, where it must be 1" $name $bit $level]
                }
            } else {
                if {$low_max eq {} || $level > [lindex $low_max 0]} {
                    set low_max [list $level $name CO$bit]
                }
                if {$level > $logic_low * $vdd} {
                    incr errors
                    lappend failures [format "cycle %s: CO%d is %.3f V at the end of evaluation, where it must be 0" $name $bit $level]
                }
                set lowest [dict get $result [min_name $index N$bit]]
                set entry [list $lowest $name N$bit]
                if {$kind eq "share"} {
                    if {$share eq {} || $lowest < [lindex $share 0]} { set share $entry }
                } elseif {$keeper eq {} || $lowest < [lindex $keeper 0]} {
                    set keeper $entry
                }
            }
            set level [dict get $result [precharged_name $index CO$bit]]
            if {$level > $logic_low * $vdd} {
                incr errors
                lappend failures [format "cycle %s: CO%d is %.3f V at the end of precharge, where it must be 0" $name $bit $level]
            }
        }
        foreach node $nodes {
            set level [dict get $result [precharged_name $index $node]]
            if {$precharged eq {} || $level < [lindex $precharged 0]} {
                set precharged [list $level $name $node]
            }
        }
        incr index
    }

    set figures [list vdd $vdd vm_v $vm logic_errors $errors]
    foreach {figure entry} [list co_high_min_v $high_min co_low_max_v $low_max] {
        if {$entry ne {}} {
            lappend figures $figure [lindex $entry 0] ${figure}_at "[lindex $entry 1] [lindex $entry 2]"
        }
    }
    foreach name {clk_co3 clk_co0_g clk_co1_g clk_co2_g clk_co3_g ci_co3 ci_n3} {
        lappend figures ${name}_ps [expr {[dict get $result $name] * 1e12}]
    }

    if {$keeper eq {}} {
        error "manchester: no cycle outside the charge-sharing ones holds a carry node high"
    }
    lassign $keeper lowest name node
    lappend figures keeper_min_v $lowest keeper_margin_v [expr {$lowest - $keeper_level * $vdd}] keeper_at "$name $node"
    if {$lowest < $keeper_level * $vdd} {
        lappend failures [format "keeper: %s falls to %.3f V in cycle %s, below %.0f%% of the supply" $node $lowest $name [expr {100 * $keeper_level}]]
    }

    if {$share eq {}} {
        error "manchester: no charge-sharing cycle holds a carry node high"
    }
    lassign $share lowest name node
    lappend figures share_min_v $lowest share_margin_v [expr {$lowest - $vm}] share_at "$name $node"
    if {$lowest <= $vm} {
        lappend failures [format "charge sharing: %s falls to %.3f V in cycle %s, at or below the switching point %.3f V" $node $lowest $name $vm]
    }

    lassign $precharged lowest name node
    lappend figures precharge_min_v $lowest precharge_min_at "$name $node"
    if {$lowest < $precharge_level * $vdd} {
        lappend failures [format "precharge: %s is %.3f V when CLK falls in cycle %s, below %.0f%% of the supply" $node $lowest $name [expr {100 * $precharge_level}]]
    }
    set slowest {}
    foreach node $nodes {
        set time [expr {[dict get $result precharge_[string tolower $node]] * 1e12}]
        if {$slowest eq {} || $time > [lindex $slowest 0]} {
            set slowest [list $time $node]
        }
    }
    lassign $slowest time node
    lappend figures precharge_ps $time precharge_margin_ps [expr {$high * 1e3 - $time}] precharge_at $node
    if {$time >= $high * 1e3} {
        lappend failures [format "precharge: %s takes %.1f ps to 90%% of the supply, not within the %.0f ps high phase" $node $time [expr {$high * 1e3}]]
    }
    return [list $figures $failures]
}

proc manchester::schematic {corner run} {
    variable bench
    variable schematic
    variable netlist
    lassign [corner $corner] section temp vdd
    lassign [read_cdl $schematic] devices spice
    # the extracted section in place of the schematic's, the inverter copy
    # still from the schematic
    if {$netlist ne ""} {
        set spice [char::read_file $netlist "manchester: netlist"]
    }
    char::write_file [file join $run cell.sp] "$spice\n[switching $devices]\n"
    set cycles [cycles]
    char::write_file [file join $run stimulus.sp] "[stimulus $cycles $vdd]\n"
    set deck [set_corner [char::read_file [file join $bench mcc_schematic.sp] "manchester: deck"] $corner]
    set log [char::run_spice $run $deck]
    set result [parse $log [required $cycles] "schematic $corner"]
    return [judge $cycles $result $vdd]
}

# model
# a sized device of the chain as {part power}: its width is the minimum
# device at carry node 3 times k to that power. Pass transistor and G
# pull-down of bit b take 3 - b, the CI pull-down 4 and the foot 5. Any
# other device keeps its width and gives {}.
proc manchester::role {device} {
    lassign $device name d g s b model
    if {$model ne "sg13_lv_nmos"} {
        return {}
    }
    if {$d eq "FOOT" && $g eq "CLKN"} {
        return {foot 5}
    }
    if {$d eq "NI" && $g eq "CI"} {
        return {ci 4}
    }
    if {[regexp {^T(\d)$} $g -> bit]} {
        return [list pass$bit [expr {3 - $bit}]]
    }
    if {$s eq "FOOT" && [regexp {^G(\d)$} $g -> bit]} {
        return [list generate$bit [expr {3 - $bit}]]
    }
    return {}
}

# the Elmore chain from CI to carry node 3 while CLK is low and every P is
# high: the foot and CI pull-down, then the pass transistors of bits 0 to
# 3. Each node's C sums, per micron, one side of each on NMOS, each off NMOS
# drain, each PMOS drain and each gate on it.
proc manchester::chain {devices figures} {
    variable nodes
    set on {CLKN CI P0 P1 P2 P3 T0 T1 T2 T3}
    set width {}
    set capacitance {}
    foreach node $nodes { dict set capacitance $node 0.0 }
    foreach device $devices {
        lassign $device name d g s b model w
        set nmos [expr {$model eq "sg13_lv_nmos"}]
        set part [lindex [role $device] 0]
        if {$part ne {}} {
            set sum [expr {[dict exists $width $part] ? [dict get $width $part] : 0.0}]
            dict set width $part [expr {$sum + $w}]
        }
        foreach terminal [list $d $s] {
            if {![dict exists $capacitance $terminal]} continue
            if {$nmos && $g in $on} {
                set add [expr {[dict get $figures c_n_on] * $w}]
            } elseif {$nmos} {
                set add [expr {[dict get $figures c_n_off] * $w}]
            } else {
                set add [expr {[dict get $figures c_p_off] * $w}]
            }
            dict set capacitance $terminal [expr {[dict get $capacitance $terminal] + $add}]
        }
        if {[dict exists $capacitance $g]} {
            dict set capacitance $g [expr {[dict get $capacitance $g] + [dict get $figures c_gate] * $w}]
        }
    }
    foreach part {foot ci pass0 pass1 pass2 pass3} {
        if {![dict exists $width $part]} {
            error "manchester: the schematic has no $part device on the chain"
        }
    }
    set r [dict get $figures r_kohm_um]
    set resistances [list [expr {$r / [dict get $width foot] + $r / [dict get $width ci]}]]
    foreach bit {0 1 2 3} {
        lappend resistances [expr {$r / [dict get $width pass$bit]}]
    }
    set capacitances [lmap node $nodes {dict get $capacitance $node}]
    return [list $resistances $capacitances]
}

# model delay in ps; kOhm times fF is ps
proc manchester::model_delay {devices figures} {
    return [elmore::delay {*}[chain $devices $figures]]
}

# the schematic's devices with the chain sized by k; a device split in two
# in the CDL becomes one of the whole width
proc manchester::resized {devices k} {
    variable minimum_width
    set result {}
    set seen {}
    foreach device $devices {
        set role [role $device]
        if {$role eq {}} {
            lappend result $device
            continue
        }
        lassign $role part power
        if {$part in $seen} continue
        lappend seen $part
        lset device 6 [expr {$minimum_width * pow($k, $power)}]
        lappend result $device
    }
    return $result
}

proc manchester::total_width {devices} {
    set total 0.0
    foreach device $devices { set total [expr {$total + [lindex $device 6]}] }
    return $total
}

# the largest k reached by steps that each cut the delay by at least the
# given ratio times the width they add; rows of {k delay width}
proc manchester::choose {rows ratio} {
    if {[llength $rows] < 2} {
        error "manchester: the sweep needs two values of k at least"
    }
    foreach row $rows {
        if {[llength $row] != 3} {
            error "manchester: sweep row '$row' is not k, delay and width"
        }
        foreach value $row {
            if {![string is double -strict $value] || $value <= 0} {
                error "manchester: sweep row '$row' has a value that is not a positive number"
            }
        }
    }
    set chosen [lindex $rows 0 0]
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous k0 delay0 width0
        lassign $row k delay width
        if {$k <= $k0 || $width <= $width0} {
            error "manchester: sweep row '$row' does not follow '$previous' with a larger k and width"
        }
        set cut [expr {1.0 - double($delay) / $delay0}]
        set added [expr {double($width) / $width0 - 1.0}]
        if {$cut < $ratio * $added} break
        set chosen $k
        set previous $row
    }
    return $chosen
}

proc manchester::model {corners run} {
    variable schematic
    variable sweep
    variable step_ratio
    lassign [read_cdl $schematic] devices spice
    set lines {}
    foreach corner $corners {
        set figures [devices $corner [file join $run $corner]]
        lappend lines "corner: $corner"
        dict for {name value} $figures {
            lappend lines [format "%s = %.4g" $name $value]
        }
        lappend lines [format "%-5s %9s %7s %10s %12s %12s" k "t_p (ps)" gain "chain (W0)" "section (um)" "cut:added"]
        set rows {}
        foreach k $sweep {
            set sized [resized $devices $k]
            set delay [model_delay $sized $figures]
            set width [total_width $sized]
            set step ""
            if {$rows eq {}} {
                set equal $delay
            } else {
                lassign [lindex $rows end] k0 delay0 width0
                set step [format "%.1f%%:%.1f%%" [expr {100.0 * (1.0 - $delay / $delay0)}] [expr {100.0 * ($width / $width0 - 1.0)}]]
            }
            lappend rows [list $k $delay $width]
            set chain_area [expr {2 * [elmore::area 4 $k] + pow($k, 4) + pow($k, 5)}]
            lappend lines [format "%-5.2f %9.1f %6.1f%% %10.2f %12.2f %12s" $k $delay \
                [expr {100.0 * (1.0 - $delay / $equal)}] $chain_area $width $step]
        }
        lappend lines "chosen k = [choose $rows $step_ratio]"
        lassign [chain $devices $figures] resistances capacitances
        lappend lines [format "schematic: t_p = %.1f ps, section %.2f um" [model_delay $devices $figures] [total_width $devices]]
        lappend lines "schematic R (kOhm) = [lmap r $resistances {format %.2f $r}]"
        lappend lines "schematic C (fF) = [lmap c $capacitances {format %.2f $c}]"
    }
    return [join $lines \n]
}

proc manchester::main {argv} {
    variable root
    variable schematic
    variable netlist
    set command [lindex $argv 0]
    set run [file join $root build manchester]
    set chosen {}
    set arguments [lrange $argv 1 end]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -cdl - -run - -netlist {
                if {[llength $arguments] == 0} {
                    error "manchester: $option needs a value"
                }
                set arguments [lassign $arguments value]
                if {$option eq "-cdl"} {
                    set schematic [file normalize $value]
                } elseif {$option eq "-netlist"} {
                    set netlist [file normalize $value]
                } else {
                    set run [file normalize $value]
                }
            }
            default { lappend chosen $option }
        }
    }
    if {$chosen eq {}} { set chosen [dict keys $char::corners] }
    switch -- $command {
        devices {
            foreach corner $chosen {
                puts "corner: $corner"
                dict for {name value} [devices $corner [file join $run devices $corner]] {
                    puts [format "%s = %.4g" $name $value]
                }
            }
        }
        model {
            puts [model $chosen [file join $run model]]
        }
        schematic {
            set status 0
            foreach corner $chosen {
                lassign [schematic $corner [file join $run schematic $corner]] figures failures
                puts "corner: $corner"
                foreach {name value} $figures {
                    if {[string match *_at $name]} {
                        puts "where: [string range $name 0 end-3] at $value"
                        continue
                    }
                    if {![string is integer -strict $value]} {
                        set value [format %.4g $value]
                    }
                    puts "$name = $value"
                }
                foreach failure $failures {
                    puts "fail: $failure"
                    set status 1
                }
            }
            exit $status
        }
        default {
            error "usage: tclsh bench/manchester.tcl devices|model|schematic \[CORNER ...\]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    manchester::main $argv
}
