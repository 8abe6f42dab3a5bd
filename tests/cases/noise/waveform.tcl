# writes waveform.dat and waveform_swapped.dat for tests/noise.test: the
# pattern steps of bench/chain.tcl with piecewise-linear currents, rails and
# outputs whose figures are worked by hand in the test
#   tclsh tests/cases/noise/waveform.tcl
source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] bench chain.tcl]

set vdd 1.2
set columns {time i(Vchain) i(Vdrivers) v(vdd_rail) v(vss_rail) v(a0) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(co)}

# every step: a triangle of chain and driver current from the step's start,
# peak at 0.1 ns and back to 0 at 0.3 ns; the outputs switch over 1.0 to
# 1.1 ns, and S7 on the forward ripple steps at the times given
proc write_waveform {path forward_s7_ns inverse_s7_ns} {
    global vdd columns
    set states [chain::states]
    lassign [chain::ripple_steps] ripple inverse
    set rows {}
    set previous [chain::expected [lindex $states 0]]
    set previous_a0 [string index [dict get [lindex $states 0] a] end]
    set index 0
    foreach state $states {
        set start [expr {$index * 6.0}]
        set outputs [chain::expected $state]
        set a0 [string index [dict get $state a] end]
        set chain_peak [expr {$index == $ripple ? 2.0e-3 : 1.0e-3}]
        set s7_ns [expr {$index == $ripple ? $forward_s7_ns : $index == $inverse ? $inverse_s7_ns : 1.0}]
        set times [lsort -real -unique [list $start [expr {$start + 0.1}] [expr {$start + 0.3}] \
            [expr {$start + 1.0}] [expr {$start + 1.1}] [expr {$start + $s7_ns}] [expr {$start + $s7_ns + 0.1}]]]
        foreach time $times {
            set offset [expr {$time - $start}]
            set shape [expr {$offset <= 0.1 ? $offset / 0.1 : $offset <= 0.3 ? (0.3 - $offset) / 0.2 : 0.0}]
            set row [list [format %.4e [expr {$time * 1e-9}]] [format %.6e [expr {$chain_peak * $shape}]] \
                [format %.6e [expr {0.5e-3 * $shape}]]]
            lappend row [format %.6f [expr {$index == $ripple ? $vdd - 0.010 * $shape : $vdd}]]
            lappend row [format %.6f [expr {$index == 3 ? 0.004 * $shape : 0.0}]]
            set a0_fraction [expr {min(1.0, $offset / 0.1)}]
            lappend row [format %.6f [expr {$vdd * ($previous_a0 + ($a0 - $previous_a0) * $a0_fraction)}]]
            foreach output {s0 s1 s2 s3 s4 s5 s6 s7 co} {
                set switch [expr {$output eq "s7" ? $s7_ns : 1.0}]
                set fraction [expr {$offset <= $switch ? 0.0 : min(1.0, ($offset - $switch) / 0.1)}]
                set from [dict get $previous $output]
                set to [dict get $outputs $output]
                lappend row [format %.6f [expr {$vdd * ($from + ($to - $from) * $fraction)}]]
            }
            lappend rows $row
        }
        set previous $outputs
        set previous_a0 $a0
        incr index
    }
    lappend rows [concat [format %.4e [expr {[llength $states] * 6.0e-9}]] [lrange [lindex $rows end] 1 end]]
    set channel [open $path w]
    puts $channel "# written by tests/cases/noise/waveform.tcl"
    puts $channel [join $columns]
    foreach row $rows {
        puts $channel [join $row]
    }
    close $channel
}

set folder [file dirname [file normalize [info script]]]
write_waveform [file join $folder waveform.dat] 1.05 1.25
write_waveform [file join $folder waveform_swapped.dat] 1.25 1.05
