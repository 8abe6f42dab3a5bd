#!/usr/bin/env tclsh
# usage: tclsh bench/noise_post.tcl NAME [DATA]
# Prints the figures of one run of bench/chain_NAME.sp as name = number, from
# its wrdata output (chain.dat in $SIGNOFF_DIR unless DATA is given).

source [file join [file dirname [file normalize [info script]]] chain.tcl]
source [file join [file dirname [file normalize [info script]]] charge_sum.tcl]

namespace eval noise {
    variable columns {time i(Vchain) i(Vdrivers) v(vdd_rail) v(vss_rail) v(a0)
        v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(co)}

    # di/dt after a moving average over this window, on a grid of this step
    variable average_ps 10
    variable grid_ps 1

    # an output counts as right within 10% of the supply of its rail at the
    # end of a step, 0.1 ns before the next one
    variable settle_fraction 0.1
    variable sample_before_ns 0.1
}

proc noise::fail {message} {
    error "noise: $message"
}

# a second calculation must lie within a fraction of the bench's figure
proc noise::agree {name second figure fraction} {
    if {![string is double -strict $second] || ![string is double -strict $figure] || $figure == 0} {
        fail "$name: cannot compare '$second' with '$figure'"
    }
    set ratio [expr {double($second) / $figure}]
    if {abs($ratio - 1.0) > $fraction} {
        fail [format "%s: the second calculation gives %s against %s, a ratio of %.3f, outside %.0f%%" \
            $name $second $figure $ratio [expr {100.0 * $fraction}]]
    }
    return $ratio
}

# the wrdata table as a dict of column lists; every row must be whole
proc noise::read_data {path} {
    variable columns
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set lines [lsearch -all -inline -not -glob [split [string trim [read $channel]] \n] #*]
    close $channel
    if {[llength $lines] == 0} {
        fail "$path is empty"
    }
    set header [lindex $lines 0]
    foreach name $columns {
        if {[lsearch -exact $header $name] < 0} {
            fail "$path has no column $name"
        }
    }
    set data [dict create]
    foreach name $header {
        dict set data $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            fail "$path line $number has [llength $line] values where the header names [llength $header]"
        }
        foreach name $header value $line {
            if {![string is double -strict $value]} {
                fail "$path line $number holds '$value'"
            }
            dict lappend data $name $value
        }
    }
    if {[llength [dict get $data time]] < 2} {
        fail "$path holds no waveform"
    }
    return $data
}

# the total current that the chain and its drivers draw
proc noise::current {data} {
    lmap chain [dict get $data i(Vchain)] drivers [dict get $data i(Vdrivers)] {
        expr {$chain + $drivers}
    }
}

# linear interpolation of a waveform at one time
proc noise::at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] - 1e-15 || $time > [lindex $times end] + 1e-15} {
        fail "time $time lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    if {$t1 == $t0} {
        return [lindex $values $high]
    }
    return [expr {[lindex $values $low] + ([lindex $values $high] - [lindex $values $low]) * ($time - $t0) / ($t1 - $t0)}]
}

# the integral of a waveform from start to stop, by trapezoids
proc noise::integral {times values start stop} {
    set sum 0.0
    set previous_time $start
    set previous_value [at $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} continue
        if {$time >= $stop} break
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [at $times $values $stop]
    return [expr {$sum + 0.5 * ($last + $previous_value) * ($stop - $previous_time)}]
}

# every time in a window at which a waveform crosses level
proc noise::crossings {times values level start stop} {
    set found {}
    set previous_time ""
    foreach time $times value $values {
        if {$time < $start} continue
        if {$time > $stop} break
        if {$previous_time ne "" && ($previous_value - $level) * ($value - $level) <= 0 && $value != $previous_value} {
            lappend found [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# largest deviation of a waveform from its ideal value within a window, the
# window's edges interpolated
proc noise::deviation {times values ideal start stop} {
    set largest [expr {max(abs([at $times $values $start] - $ideal), abs([at $times $values $stop] - $ideal))}]
    foreach time $times value $values {
        if {$time < $start} continue
        if {$time > $stop} break
        set largest [expr {max($largest, abs($value - $ideal))}]
    }
    return $largest
}

# largest slope after a moving average, on a uniform grid
proc noise::slope {times values} {
    variable average_ps
    variable grid_ps
    set step [expr {$grid_ps * 1e-12}]
    set count [expr {int(([lindex $times end] - [lindex $times 0]) / $step)}]
    set width [expr {max(1, int(round($average_ps / double($grid_ps))))}]
    set grid {}
    set index 0
    for {set point 0} {$point <= $count} {incr point} {
        set time [expr {[lindex $times 0] + $point * $step}]
        while {$index < [llength $times] - 2 && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend grid [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    set sum 0.0
    set averages {}
    set position -1
    foreach value $grid {
        incr position
        set sum [expr {$sum + $value}]
        if {$position >= $width} {
            set sum [expr {$sum - [lindex $grid [expr {$position - $width}]]}]
        }
        if {$position >= $width - 1} {
            lappend averages [expr {$sum / $width}]
        }
    }
    set largest 0.0
    set previous ""
    foreach average $averages {
        if {$previous ne ""} {
            set largest [expr {max($largest, abs($average - $previous) / $step)}]
        }
        set previous $average
    }
    return $largest
}

proc noise::figures {name data vdd} {
    variable settle_fraction
    variable sample_before_ns
    set states [chain::states]
    set step [expr {$chain::step_ns * 1e-9}]
    set times [dict get $data time]
    set stop [expr {[llength $states] * $step}]
    if {[lindex $times end] < $stop - 1e-12} {
        fail "the waveform ends at [lindex $times end] s, before the last step ends at $stop s"
    }
    set current [current $data]

    # each sense must report a net charge drawn from VDD over the run; a
    # reversed one reports the rail's ringing with its sign turned
    foreach sense {i(Vchain) i(Vdrivers)} {
        set charge [integral $times [dict get $data $sense] [lindex $times 0] [lindex $times end]]
        if {$charge <= 0} {
            fail "$sense gives a net charge of $charge C over the run, so it is reversed or open"
        }
    }

    # errors at the end of every step
    set errors 0
    set index 0
    foreach state $states {
        set time [expr {($index + 1) * $step - $sample_before_ns * 1e-9}]
        dict for {output level} [chain::expected $state] {
            set value [at $times [dict get $data v($output)] $time]
            if {abs($value - $level * $vdd) > $settle_fraction * $vdd} {
                incr errors
            }
        }
        incr index
    }

    # charge per step, its mean, and the forward ripple step's own
    set charges {}
    for {set index 0} {$index < [llength $states]} {incr index} {
        lappend charges [integral $times $current [expr {$index * $step}] [expr {($index + 1) * $step}]]
    }
    set mean [expr {[tcl::mathop::+ {*}$charges] / [llength $charges]}]
    lassign [chain::ripple_steps] ripple inverse

    # ripple from A0 to the last crossing of S7 in the step, so that a glitch
    # through half the supply before S7 settles does not count
    set delays {}
    set half [expr {$vdd / 2.0}]
    foreach index [list $ripple $inverse] {
        set start [expr {$index * $step - 1e-12}]
        set stop [expr {($index + 1) * $step}]
        set launch [lindex [crossings $times [dict get $data v(a0)] $half $start $stop] 0]
        set arrival [lindex [crossings $times [dict get $data v(s7)] $half $launch $stop] end]
        if {$launch eq "" || $arrival eq ""} {
            fail "S7 does not follow A0 in step $index"
        }
        lappend delays [expr {$arrival - $launch}]
    }

    # bounce of either rail from its ideal value
    set bounce 0.0
    foreach supply [dict get $data v(vdd_rail)] ground [dict get $data v(vss_rail)] {
        set bounce [expr {max($bounce, abs($supply - $vdd), abs($ground))}]
    }

    # the same within the forward ripple steps only
    set bounce_ripple 0.0
    foreach index [list $ripple $inverse] {
        set start [expr {$index * $step}]
        set stop [expr {($index + 1) * $step}]
        set bounce_ripple [expr {max($bounce_ripple,
            [deviation $times [dict get $data v(vdd_rail)] $vdd $start $stop],
            [deviation $times [dict get $data v(vss_rail)] 0.0 $start $stop])}]
    }

    return [dict create errors $errors \
        ripple_ps [format %.2f [expr {1e12 * max([lindex $delays 0], [lindex $delays 1])}]] \
        ripple_forward_ps [format %.2f [expr {1e12 * [lindex $delays 0]}]] \
        ripple_inverse_ps [format %.2f [expr {1e12 * [lindex $delays 1]}]] \
        q_ripple_fc [format %.3f [expr {1e15 * [lindex $charges $ripple]}]] \
        i_peak_ma [format %.4f [expr {1e3 * [tcl::mathfunc::max {*}$current]}]] \
        didt_peak_ma_per_ns [format %.3f [expr {1e3 * 1e-9 * [slope $times $current]}]] \
        q_add_fc [format %.3f [expr {1e15 * $mean}]] \
        energy_add_fj [format %.3f [expr {1e15 * $mean * $vdd}]] \
        bounce_mv [format %.3f [expr {1e3 * $bounce}]] \
        bounce_ripple_mv [format %.3f [expr {1e3 * $bounce_ripple}]] \
        area_um2 [format %.2f [tcl::mathop::+ {*}[lmap master [chain::masters $name] {chain::area $master}]]]]
}

# the recorded current of chain and drivers as a PWL source into the bare
# rail network, and the bounce that it gives there in mV
proc noise::replay {data vdd directory} {
    set times [dict get $data time]
    set points {}
    foreach time $times value [current $data] {
        lappend points [format "%.6e %.6e" $time $value]
    }
    set lines [list "bounce replay of a recorded chain current, written by bench/noise_post.tcl" \
        ".options reltol=1e-4" "Vsupply vdd_ideal 0 $vdd" "Rvdd vdd_ideal vdd_series 1" "Lvdd vdd_series vdd_rail 1n" \
        "Rvss vss_series 0 1" "Lvss vss_rail vss_series 1n" "Cdecap vdd_rail decap 10p" "Rdecap decap vss_rail 1" \
        "Ichain vdd_rail vss_rail pwl("]
    for {set index 0} {$index < [llength $points]} {incr index 4} {
        lappend lines "+ [join [lrange $points $index [expr {$index + 3}]] { }]"
    }
    lappend lines "+ )" [format ".tran 1p %.6e 0 20p" [lindex $times end]] \
        ".meas tran vdd_low min v(vdd_rail)" ".meas tran vdd_high max v(vdd_rail)" \
        ".meas tran vss_low min v(vss_rail)" ".meas tran vss_high max v(vss_rail)" ".end"
    set deck [file join $directory replay.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec sh -c "cd '$directory' && ngspice -b replay.sp" 2>@1} output]} {
        fail "the replay deck failed: [lindex [split [string trim $output] \n] end]"
    }
    set values {}
    foreach name {vdd_low vdd_high vss_low vss_high} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            fail "the replay gave no $name"
        }
        dict set values $name $value
    }
    dict with values {
        return [expr {1e3 * max($vdd - $vdd_low, $vdd_high - $vdd, $vss_high, -$vss_low)}]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set replay [expr {[lsearch -exact $argv --replay] >= 0}]
        lassign [lsearch -all -inline -not -exact $argv --replay] name path
        if {$path eq ""} {
            if {![info exists env(SIGNOFF_DIR)]} {
                noise::fail "give DATA or set SIGNOFF_DIR"
            }
            set path [file join $env(SIGNOFF_DIR) chain.dat]
        }
        if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
            noise::fail "SIGNOFF_VDD is not set to a number"
        }
        set data [noise::read_data $path]
        set figures [noise::figures $name $data $env(SIGNOFF_VDD)]
        dict for {figure value} $figures {
            puts "$figure = $value"
        }

        # second calculations at tt: the bounce replayed within 10% (one
        # chain), the forward ripple step's charge from the Liberty within 30%
        if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) eq "tt"} {
            if {$replay} {
                set bounce [format %.3f [noise::replay $data $env(SIGNOFF_VDD) [file dirname [file normalize $path]]]]
                puts "bounce_replay_mv = $bounce"
                noise::agree bounce_replay_mv $bounce [dict get $figures bounce_mv] 0.1
            }
            set charge [format %.3f [charge::sum $name tt]]
            puts "q_ripple_sum_fc = $charge"
            noise::agree q_ripple_sum_fc $charge [dict get $figures q_ripple_fc] 0.3
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
