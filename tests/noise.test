package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases noise]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] noise.test.[pid]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source [file join $root bench noise_post.tcl]
file mkdir $scratch

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# figures of the stored waveform, worked by hand: every step draws a triangle
# of 1 mA from the chain and 0.5 mA from the drivers, up in 0.1 ns and down in
# 0.2 ns, so 225 fC, and the forward ripple step 2 mA from the chain, so
# 375 fC; the mean over 20 steps is (19 x 225 + 375) / 20 = 232.5 fC, or
# 279.0 fJ at 1.2 V. The peak is 2.5 mA and the steepest slope 2.5 mA in
# 0.1 ns. VDD dips 10 mV in the forward ripple step and VSS rises 4 mV in
# step 3, so the bounce of the ripple steps is 10 mV. A0 crosses half the supply
# 0.05 ns into each forward ripple step, and S7 at 1.10 ns and 1.30 ns
test figures-hand {the figures of the stored waveform equal a hand calculation} -body {
    set figures [noise::figures famir [noise::read_data [file join $cases waveform.dat]] 1.2]
    dict remove $figures didt_peak_ma_per_ns
} -result {errors 0 ripple_ps 1250.00 ripple_forward_ps 1050.00 ripple_inverse_ps 1250.00 q_ripple_fc 375.000 i_peak_ma 2.5000 q_add_fc 232.500 energy_add_fj 279.000 bounce_mv 10.000 bounce_ripple_mv 10.000 area_um2 261.27}

# the moving average keeps a straight ramp's slope away from its corners
test figures-slope {the steepest slope of the stored current is 25 mA/ns} -body {
    set figures [noise::figures famir [noise::read_data [file join $cases waveform.dat]] 1.2]
    expr {abs([dict get $figures didt_peak_ma_per_ns] - 25.0) < 0.05}
} -result 1

test figures-worst-order {the ripple figure is the slower forward step, whichever of the two it is} -body {
    set figures [noise::figures famir [noise::read_data [file join $cases waveform_swapped.dat]] 1.2]
    dict filter $figures key ripple*
} -result {ripple_ps 1250.00 ripple_forward_ps 1250.00 ripple_inverse_ps 1050.00}

test figures-peak-order {the peak current is the largest, early or late in the run} -body {
    set data [noise::read_data [file join $cases waveform.dat]]
    set late [noise::figures famir $data 1.2]
    dict set data i(Vchain) [lreverse [dict get $data i(Vchain)]]
    dict set data i(Vdrivers) [lreverse [dict get $data i(Vdrivers)]]
    set early [noise::current $data]
    list [dict get $late i_peak_ma] [format %.4f [expr {1e3 * [tcl::mathfunc::max {*}$early]}]]
} -result {2.5000 2.5000}

test sense-reversed {a chain sense with its sign reversed fails} -body {
    set data [noise::read_data [file join $cases waveform.dat]]
    dict set data i(Vchain) [lmap value [dict get $data i(Vchain)] {expr {-$value}}]
    noise::figures famir $data 1.2
} -returnCodes error -match glob -result {*i(Vchain) gives a net charge of -*reversed or open*}

test waveform-truncated {a waveform cut off at half its rows fails} -body {
    set lines [split [string trim [read_text [file join $cases waveform.dat]]] \n]
    set path [file join $scratch truncated.dat]
    write_text $path [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]\n
    noise::figures famir [noise::read_data $path] 1.2
} -returnCodes error -match glob -result {*before the last step ends*}

test waveform-short-row {a row cut off inside its values fails} -body {
    set text [read_text [file join $cases waveform.dat]]
    set path [file join $scratch short.dat]
    write_text $path [string range $text 0 end-20]
    noise::read_data $path
} -returnCodes error -match glob -result {*values where the header names 15*}

test waveform-missing-column {a waveform without v(s3) fails} -body {
    set lines [lrange [split [string trim [read_text [file join $cases waveform.dat]]] \n] 1 end]
    set rows {}
    foreach line $lines {
        lappend rows [join [lreplace $line 9 9]]
    }
    set path [file join $scratch missing.dat]
    write_text $path [join $rows \n]\n
    noise::read_data $path
} -returnCodes error -match glob -result {*has no column v(s3)*}

test waveform-missing {a missing waveform fails} -body {
    noise::read_data [file join $scratch none.dat]
} -returnCodes error -match glob -result {*is missing*}

proc sample {times time_ns} {
    set index 0
    foreach time $times {
        if {abs($time - $time_ns * 1e-9) < 1e-15} {
            return $index
        }
        incr index
    }
    error "no sample at $time_ns ns"
}

# flat rails with deviations given as rail, time in ns and mV; every time
# must be a sample of the waveform
proc with_rails {data deviations} {
    set times [dict get $data time]
    set supply [lrepeat [llength $times] 1.2]
    set ground [lrepeat [llength $times] 0.0]
    foreach {rail time_ns mv} $deviations {
        set index [sample $times $time_ns]
        if {$rail eq "vdd"} {
            lset supply $index [expr {1.2 - 1e-3 * $mv}]
        } else {
            lset ground $index [expr {1e-3 * $mv}]
        }
    }
    dict set data v(vdd_rail) $supply
    dict set data v(vss_rail) $ground
    return $data
}

proc bounces {data} {
    set figures [noise::figures famir $data 1.2]
    list [dict get $figures bounce_mv] [dict get $figures bounce_ripple_mv]
}

# the ripple steps are 15 (90 to 96 ns) and 18 (108 to 114 ns); every step
# has samples at 0.1 ns and 1.1 ns after its start
test bounce-ripple-outside {deviations in the steps beside the ripple steps count in bounce_mv only} -body {
    set data [noise::read_data [file join $cases waveform.dat]]
    bounces [with_rails $data {vdd 84.1 30 vss 85.1 20 vdd 96.1 25 vss 102.1 30 vdd 114.1 20}]
} -result {30.000 0.000}

test bounce-ripple-inside {a deviation inside either ripple step counts} -body {
    set data [noise::read_data [file join $cases waveform.dat]]
    list [bounces [with_rails $data {vdd 102.1 30 vss 90.1 6}]] \
        [bounces [with_rails $data {vdd 102.1 30 vdd 109.1 8}]]
} -result {{30.000 6.000} {30.000 8.000}}

test bounce-ripple-worst-order {the larger of the two ripple steps counts, whichever it is} -body {
    set data [noise::read_data [file join $cases waveform.dat]]
    list [bounces [with_rails $data {vdd 90.1 12 vss 108.1 7}]] \
        [bounces [with_rails $data {vss 90.1 7 vdd 108.1 12}]]
} -result {{12.000 12.000} {12.000 12.000}}

# with its sample at 114 ns moved to 114.05 ns and a 47 mV dip there, the
# inverse ripple step ends between that and the flat rail at 109.35 ns, so
# 47 x 4.65 / 4.70 = 46.5 mV
test bounce-ripple-edge {a step's edge between two samples takes the interpolated deviation} -body {
    set data [with_rails [noise::read_data [file join $cases waveform.dat]] {vdd 114.0 47}]
    set index [sample [dict get $data time] 114.0]
    dict set data time [lreplace [dict get $data time] $index $index 114.05e-9]
    list [bounces $data] [format %.2f [expr {1e9 * [lindex [dict get $data time] $index-1]}]]
} -result {{47.000 46.500} 109.35}

test errors-counted {a wrong sum bit at the end of a step counts as an error} -body {
    set data [noise::read_data [file join $cases waveform.dat]]
    dict set data v(s3) [lmap value [dict get $data v(s3)] {expr {1.2 - $value}}]
    dict get [noise::figures famir $data 1.2] errors
} -result 20

# second calculations

test agree-limits {a second calculation 10.1% off fails against 10%, 9.9% passes, in both senses} -body {
    list [catch {noise::agree case 1.099 1.0 0.1}] [catch {noise::agree case 1.101 1.0 0.1}] \
        [catch {noise::agree case 0.901 1.0 0.1}] [catch {noise::agree case 0.899 1.0 0.1}] \
        [catch {noise::agree case 1.301 1.0 0.3}] [catch {noise::agree case 0.701 1.0 0.3}]
} -result {0 1 0 1 1 0}

test agree-garbled {a second calculation that is not a number fails} -body {
    noise::agree case nan? 1.0 0.1
} -returnCodes error -match glob -result {*cannot compare*}

# 0.2 ns and 0.02 pF lie halfway in both indexes, so the rise energy is the
# mean of 0.001, 0.003, 0.002 and 0.006 pJ, 0.003 pJ, and the fall 0.030 pJ
test charge-lookup-hand {the internal energy of an edge is a bilinear lookup worked by hand} -body {
    set cells [dict create case_inv [lindex [verilog::children [verilog::read_liberty [file join $cases table.lib]] cell] 0]]
    list [format %.6f [charge::energy $cells case_inv Y A 1 {A 0} 0.2 0.02]] \
        [format %.6f [charge::energy $cells case_inv Y A 0 {A 1} 0.2 0.02]] \
        [format %.6f [charge::energy $cells case_inv Y A 1 {A 0} 0.05 0.05]]
} -result {0.003000 0.030000 0.003000}

test charge-events {the forward ripple step of chain_famir fires the arcs worked out by hand} -body {
    set cells [charge::read_cells tt]
    set instances [charge::instances famir]
    set start [dict create]
    foreach instance $instances {
        dict for {pin net} [lindex $instance 2] {
            dict set start $net 0
        }
    }
    set states [chain::states]
    lassign [charge::simulate $instances $cells $start [charge::inputs [lindex $states 14]] 1] before
    lassign [charge::simulate $instances $cells $before [charge::inputs [lindex $states 15]]] after events
    set kinds [dict create]
    foreach event $events {
        dict incr kinds [lrange $event 1 4]
    }
    lsort -stride 2 [dict get $kinds]
} -result {{apsis_famir_1 CO A 1} 1 {apsis_famir_1 CO CI 1} 6 {apsis_famir_1 S B 1} 6 {apsis_famir_1 S CI 0} 6 {apsis_famir_1 S CI 1} 1 {sg13g2_inv_1 Y A 1} 8}

test charge-liberty-missing {a chain at a corner without its Liberty fails} -body {
    set saved $chain::root
    set chain::root $scratch
    try {
        charge::read_cells tt
    } finally {
        set chain::root $saved
    }
} -returnCodes error -match glob -result {*apsis_carry_typ_1p20V_25C.lib is missing*}

# decks

test decks-rebuilt {the committed chain decks are what bench/chain.tcl writes} -body {
    set differ {}
    foreach name [dict keys $chain::chains] {
        if {[read_text [file join $root bench chain_$name.sp]] ne [chain::deck $name]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test states-pattern {the pattern set walks bit 0 through eight codes and back, then the ripple pattern and its inverse} -body {
    set states [chain::states]
    list [llength $states] [chain::ripple_steps] [lindex $states 15] [lindex $states 18]
} -result {20 {15 18} {a 00000001 b 01111111 ci 0} {a 11111110 b 10000000 ci 1}}

# noise table

source [file join $root bench noise_table.tcl]

# values of every chain: the kit's are 1000, the others 2000, errors 0, and changes set apart
proc values_csv {path {skip ""} {changes {}}} {
    set lines [list row,where,value,unit,netlist]
    foreach chain {kit famir fa28 fatg fapair} {
        foreach corner {tt ss} {
            foreach name {errors ripple ipeak didt charge energy bounce bounce_ripple area} {
                set row chain_${chain}_$name
                if {$row eq $skip} continue
                set value [expr {$name eq "errors" ? 0 : $chain eq "kit" ? 1000.0 : 2000.0}]
                if {[dict exists $changes $row]} {
                    set value [dict get $changes $row]
                }
                lappend lines "$row,$corner,$value,unit,layout"
            }
        }
    }
    write_text $path [join $lines \n]\n
    return $path
}

set ripple_case [dict create kit 1000.0 famir 2000.0 fa28 2000.0 fatg 2000.0 fapair 2000.0]

test table-ratios {every figure is given with its ratio to chain_kit} -body {
    lassign [table::build [table::read_values [values_csv [file join $scratch values.csv]]] $ripple_case run] text
    regexp -line {^     - 2000.0 \(2.00\)$} $text
} -result 1

test table-kit-errors {chain_kit with a wrong bit fails} -body {
    table::build [table::read_values [values_csv [file join $scratch values.csv] "" {chain_kit_errors 1}]] $ripple_case run
} -returnCodes error -match glob -result {*chain_kit.errors at * is 1*}

test table-kit-missing {a values file without chain_kit.errors fails} -body {
    table::build [table::read_values [values_csv [file join $scratch values.csv] chain_kit_errors]] $ripple_case run
} -returnCodes error -match glob -result {*chain_kit.errors at tt is missing*}

test table-garbled {a values file with a value that is not a number fails} -body {
    table::read_values [values_csv [file join $scratch values.csv] "" {chain_famir_bounce 2,0}]
} -returnCodes error -match glob -result {*cannot be read*}

test table-ripple-limit {a chain's ripple 25.1% from the routed adder's fails, 24.9% passes} -body {
    set low [dict replace $ripple_case famir [expr {2000.0 / 1.249}]]
    set high [dict replace $ripple_case famir [expr {2000.0 / 1.251}]]
    set values [table::read_values [values_csv [file join $scratch values.csv]]]
    list [catch {table::build $values $low run}] [catch {table::build $values $high run} message] \
        [string match "*ripple chain_famir tt*" $message]
} -result {0 1 1}

test table-bounce-ripple-missing {a values file without chain_famir.bounce_ripple fails} -body {
    table::build [table::read_values [values_csv [file join $scratch values.csv] chain_famir_bounce_ripple]] $ripple_case run
} -returnCodes error -match glob -result {*chain_famir.bounce_ripple at tt is missing*}

test table-bounce-ripple-empty {an empty chain_fatg.bounce_ripple fails} -body {
    table::build [table::read_values [values_csv [file join $scratch values.csv] "" {chain_fatg_bounce_ripple {}}]] $ripple_case run
} -returnCodes error -match glob -result {*chain_fatg.bounce_ripple at tt is missing*}

test table-bounce-ripple-garbled {a chain_fa28.bounce_ripple that is not a number fails} -body {
    table::read_values [values_csv [file join $scratch values.csv] "" {chain_fa28_bounce_ripple 7.6x}]
} -returnCodes error -match glob -result {*holds '7.6x'*}

test table-bounce-ripple-nan {a chain_fapair.bounce_ripple of nan, inf or hex fails, though Tcl reads each as a double} -body {
    set codes {}
    foreach value {nan inf 0x10} {
        lappend codes [catch {table::build [table::read_values [values_csv [file join $scratch values.csv] "" \
            [list chain_fapair_bounce_ripple $value]]] $ripple_case run} message]
        lappend codes [string match "*chain_fapair.bounce_ripple at tt is '$value', not a finite number*" $message]
    }
    set codes
} -result {1 1 1 1 1 1}

# the rows of the table's list as lists of cells, header first
proc table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            lappend rows [list $cell]
        } elseif {[regexp {^     - (.*)$} $line -> cell]} {
            lset rows end [concat [lindex $rows end] [list $cell]]
        }
    }
    return $rows
}

# worked by hand: by bounce famir, fapair, fa28, fatg, kit; by bounce_ripple
# fa28, famir, kit, fapair, fatg; by bounce x ripple (8100, 9800, 12000,
# 11050, 9000) kit, fapair, famir, fatg, fa28; by bounce_ripple x ripple
# (3600, 4900, 4500, 6500, 5400) kit, fa28, famir, fapair, fatg
test table-rankings {the four rankings count from the least at each corner} -body {
    set changes {}
    foreach chain {kit famir fa28 fatg fapair} bounce {9 7 8 8.5 7.5} bounce_ripple {4 3.5 3 5 4.5} ripple {900 1400 1500 1300 1200} {
        lappend changes chain_${chain}_bounce $bounce chain_${chain}_bounce_ripple $bounce_ripple chain_${chain}_ripple $ripple
    }
    set ripple [dict create kit 900 famir 1400 fa28 1500 fatg 1300 fapair 1200]
    lassign [table::build [table::read_values [values_csv [file join $scratch values.csv] "" $changes]] $ripple run] text
    set rows [table_rows $text]
    set result [list [lrange [lindex $rows 0] end-5 end]]
    foreach row [lrange $rows 1 end] {
        lappend result [concat [lrange $row 0 1] [lrange $row end-3 end]]
    }
    set result
} -result {{{bounce_ripple (mV)} {area (um2)} {rank by bounce} {rank by bounce_ripple} {rank by bounce x ripple} {rank by bounce_ripple x ripple}} {chain_kit tt 5 3 1 1} {chain_famir tt 1 2 3 3} {chain_fa28 tt 3 1 5 2} {chain_fatg tt 4 5 4 5} {chain_fapair tt 2 4 2 4} {chain_kit ss 5 3 1 1} {chain_famir ss 1 2 3 3} {chain_fa28 ss 3 1 5 2} {chain_fatg ss 4 5 4 5} {chain_fapair ss 2 4 2 4}}

test table-values-missing {a missing values file fails} -body {
    table::read_values [file join $scratch none.csv]
} -returnCodes error -match glob -result {*values * not found*}

test table-ranks {the least bounce ranks first, whichever order the chains come in} -body {
    list [table::ranks {famir 3.0 kit 1.0 fa28 2.0}] [table::ranks {fa28 2.0 kit 1.0 famir 3.0}]
} -result {{kit 1 fa28 2 famir 3} {kit 1 fa28 2 famir 3}}

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "noise.test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
