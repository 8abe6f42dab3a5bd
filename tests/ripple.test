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
    char::write_file $path "path adder_famir forward 1.3 0.05\nstage adder_famir forward u_famir.fa0 apsis_famir_1 A CO fast rise rise 0.06 0.1 0.007\n"
    ripple::read_sta $path
} -returnCodes error -match glob -result {*line 2 cannot be read*}

test sta-edge-garbled {a stage line whose edge is neither rise nor fall fails} -body {
    set path [file join $scratch sta.txt]
    char::write_file $path "path adder_famir forward 1.3 0.05\nstage adder_famir forward u_famir.fa0 apsis_famir_1 A CO 0.28 rise up 0.06 0.1 0.007\n"
    ripple::read_sta $path
} -returnCodes error -match glob -result {*line 2 cannot be read*}

test sta-stage-short {a stage line without its slews and load fails} -body {
    set path [file join $scratch sta.txt]
    char::write_file $path "path adder_famir forward 1.3 0.05\nstage adder_famir forward u_famir.fa0 apsis_famir_1 A CO 0.28\n"
    ripple::read_sta $path
} -returnCodes error -match glob -result {*line 2 cannot be read*}

# the deck that write_path_spice writes, edited

proc path_figures {} {
    dict create sta 0.6 slew 0.06 \
        sides {u_famir.fa0/B 1 u_famir.fa0/CI 0 u_famir.fa1/A 0 u_famir.fa1/B 0} \
        stages {{u_famir.fa0 apsis_famir_1 A CO 0.28 fall fall 0.06 0.1 0.0072}
            {u_famir.fa1 apsis_famir_1 CI S 0.30 fall fall 0.1 0.09 0.0034}}
}

# the case deck is written at tt; its supplies follow the corner
proc edited {corner} {
    set text [char::read_file [file join $::cases path_deck.sp] "case deck"]
    if {$corner eq "ss"} {
        set text [string map {" 1.200" " 1.080"} $text]
    }
    lindex [ripple::edit_deck $text adder_famir back [path_figures] $corner u_famir.fa0/A u_famir.fa1/S] 0
}

test deck-temperature {the edited deck runs at the corner's temperature, 125 C at ss and 25 C at tt} -body {
    list [regexp -all -inline -line {^\.temp .*$} [edited ss]] [regexp -all -inline -line {^\.temp .*$} [edited tt]]
} -result {{{.temp 125}} {{.temp 25}}}

test deck-register-cut {the clock and the register stage are cut, so the deck starts at the bit-0 A pin} -body {
    set text [edited tt]
    list [regexp -all -line {^xstage} $text] [string first sg13g2_dfrbp_1 $text] [regexp -line {^vstart u_famir.fa0/A 0 pwl} $text]
} -result {2 -1 1}

test deck-stage-measures {each stage is measured between the 50% points of its pins, and its output from 80% to 20% on a falling edge} -body {
    lsearch -all -inline -regexp [split [edited ss] \n] {^\.meas tran stage_}
} -result {{.meas tran stage_delay_0 trig v(u_famir.fa0/A) val=0.54 fall=1 targ v(u_famir.fa0/CO) val=0.54 fall=1} {.meas tran stage_slew_0 trig v(u_famir.fa0/CO) val=0.8640000000000001 fall=1 targ v(u_famir.fa0/CO) val=0.21600000000000003 fall=1} {.meas tran stage_delay_1 trig v(u_famir.fa1/CI) val=0.54 fall=1 targ v(u_famir.fa1/S) val=0.54 fall=1} {.meas tran stage_slew_1 trig v(u_famir.fa1/S) val=0.8640000000000001 fall=1 targ v(u_famir.fa1/S) val=0.21600000000000003 fall=1}}

test deck-side-missing {a side input that STA gave no value for fails, naming it} -body {
    set figures [path_figures]
    dict unset figures sides u_famir.fa1/B
    set text [char::read_file [file join $cases path_deck.sp] "case deck"]
    ripple::edit_deck $text adder_famir back $figures tt u_famir.fa0/A u_famir.fa1/S
} -returnCodes error -result {ripple: adder_famir back: STA gave no value for u_famir.fa1/B}

# stage measurements

# the drawn cells, which alone have extracted netlists
test library-cells {the library's cells on a path are those of cells.mk, and a list shorter than cells.tcl's rows is kept as it is} -body {
    set drawn [ripple::library_cells]
    set handle [open [file join $root cells.mk]]
    regexp -line {^CELLS\s*:=\s*(.*)$} [read $handle] -> listed
    close $handle
    list [expr {$drawn eq $listed}] [ripple::library_cells [file join $cases cells_subset.mk]]
} -result {1 {apsis_famir_1 apsis_fa28_1}}

test library-cells-no-list {a cells.mk without its CELLS line fails} -body {
    ripple::library_cells [file join $cases cells_no_list.mk]
} -returnCodes error -match glob -result {ripple: *cells_no_list.mk has no CELLS := line naming the drawn cells}

test library-cells-unknown {a drawn cell without a row in cells.tcl fails} -body {
    ripple::library_cells [file join $cases cells_unknown.mk]
} -returnCodes error -match glob -result {ripple: apsis_unknown_1 of *cells_unknown.mk has no row in cells.tcl}

test library-cells-missing {a missing cells.mk fails} -body {
    ripple::library_cells [file join $cases none.mk]
} -returnCodes error -match glob -result {ripple: the list of drawn cells *none.mk not found}

test stage-read {the stage delays and slews are read in ns, stage by stage} -body {
    ripple::stage_measurements "stage_delay_0 = 2.8e-10 targ= 1e-9\nstage_slew_0 = 1.0e-10\nstage_delay_1 = 3.1e-10\nstage_slew_1 = 9.5e-11\n" 2 case
} -result {{0.28 0.1} {0.31 0.095}}

test stage-missing {a stage whose slew ngspice did not measure fails, naming it} -body {
    ripple::stage_measurements "stage_delay_0 = 2.8e-10\nstage_slew_0 = 1.0e-10\nstage_delay_1 = 3.1e-10\n" 2 "ss adder_famir back"
} -returnCodes error -result {ripple: ss adder_famir back: ngspice gave no stage_slew_1}

test stage-failed {a stage measurement that ngspice could not make fails, as on an edge the node never takes} -body {
    ripple::stage_measurements "stage_delay_0 = failed\nstage_slew_0 = 1.0e-10\n" 1 "ss adder_famir back"
} -returnCodes error -result {ripple: ss adder_famir back: ngspice gave no stage_delay_0}

test stage-count {a stages file with fewer stages than STA's path fails} -setup {
    set saved $char::root
    set char::root [file join $scratch stages]
    set saved_adders $ripple::adders
    set ripple::adders {adder_famir {registers u_famir_in start u_famir.fa0/A via {} end u_famir.fa1/S}}
    set directory [ripple::folder ss]
    set stages "stage adder_famir %s u_famir.fa0 apsis_famir_1 A CO 0.28 fall fall 0.06 0.1 0.0072\nstage adder_famir %s u_famir.fa1 apsis_famir_1 CI S 0.30 fall fall 0.1 0.09 0.0034\n"
    char::write_file [file join $directory sta.txt] "path adder_famir forward 0.6 0.06\n[format $stages forward forward]path adder_famir back 0.6 0.06\n[format $stages back back]"
    char::write_file [file join $directory adder_famir_forward stages.txt] "0.29 0.1\n0.31 0.09\n"
    char::write_file [file join $directory adder_famir_back stages.txt] "0.29 0.1\n"
} -body {
    ripple::stage_rows ss
} -cleanup {
    set char::root $saved
    set ripple::adders $saved_adders
} -returnCodes error -match glob -result {*adder_famir_back*stages.txt holds 1 stages, STA's path 2}

# second simulation of one stage: u_famir.fa3 on the back edge at ss in the
# decks of make ripple, against one transient of char/characterise.tcl at
# STA's input slew and load, lumped, in the stage's own side state (A 0, B 1)

proc stage_of {corner adder edge instance} {
    set sta [ripple::read_sta [file join [ripple::folder $corner] sta.txt]]
    set measured [split [string trim [char::read_file [file join [ripple::folder $corner] ${adder}_$edge stages.txt] stages]] \n]
    foreach stage [dict get $sta $adder $edge stages] pair $measured {
        if {[lindex $stage 0] eq $instance} {
            return [list $stage $pair]
        }
    }
    error "no stage $instance in $adder $edge"
}

test stage-second-simulation {a stage's ngspice delay lies within 1% and its slew within 6% of a lumped transient at STA's slew and load, and the other edge's delay more than 3% away} -body {
    lassign [stage_of ss adder_famir back u_famir.fa3] stage pair
    lassign $stage instance cell input output delay input_edge output_edge input_slew output_slew load
    lassign $pair measured measured_slew
    lassign [dict get [char::probe ss apsis_famir_1 CI_CO $input_slew $load [file join $scratch lumped]] {A 0 B 1}] rise rise_slew fall fall_slew
    list $input_edge $output_edge [expr {abs($fall / $measured - 1) < 0.01}] [expr {abs($fall_slew / $measured_slew - 1) < 0.06}] \
        [expr {abs($rise / $measured - 1) > 0.03}]
} -result {fall fall 1 1 1}

test stage-sum {the stage delays of a path add up to its measured ripple within 1%, the wires between them being short} -body {
    set sta [ripple::read_sta [file join [ripple::folder ss] sta.txt]]
    set sum 0.0
    foreach pair [split [string trim [char::read_file [file join [ripple::folder ss] adder_famir_back stages.txt] stages]] \n] {
        set sum [expr {$sum + [lindex $pair 0]}]
    }
    set ripple [string trim [char::read_file [file join [ripple::folder ss] adder_famir_back result.txt] result]]
    expr {abs($sum / $ripple - 1) < 0.01}
} -result 1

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
