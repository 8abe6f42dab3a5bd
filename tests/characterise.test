package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] characterise.test.[pid]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

source [file join $root char characterise.tcl]
source [file join $root char liberty.tcl]
source [file join $root char verilog.tcl]

proc read_text {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc scratch_tree {name} {
    set tree [file join $::scratch $name]
    file delete -force $tree
    file mkdir $tree
    file copy [file join $::root cells.tcl] $tree
    return $tree
}

source [file join $root tests listed.tcl]

set states {{B 0 CI 0} {B 1 CI 1}}
set output [read_text [file join $cases A_S_pos_tt.out]]
set cells [char::read_cells]
set famir [char::cell $cells apsis_famir_1]

# ngspice output

test output-whole {a whole run parses, both states slowest somewhere} -body {
    set parsed [char::parse_group $output "case" $states]
    list [dict get $parsed slowest] [dict size [dict get $parsed results]]
} -result {{0 1} 70}

test output-garbled {a garbled measurement line fails, naming the point} -body {
    set garbled [regsub -line {^(R 1 2 4 \S+ \S+) \S+} $output {\1 1.2E-1x}]
    char::parse_group $garbled "case" $states
} -returnCodes error -match glob -result {*state B 1 CI 1 at slew 0.3294 ns, load 0.0648 pF: garbled measurement line*}

test output-short-line {a measurement line with a value missing fails} -body {
    set short [regsub -line {^(R 0 4 6( \S+){10}) \S+$} $output {\1}]
    char::parse_group $short "case" $states
} -returnCodes error -match glob -result {*garbled measurement line*}

test output-truncated {output that ends before DONE fails as stopped early} -body {
    set cut [string first "P 1 3 1" $output]
    char::parse_group [string range $output 0 $cut-1] "case" $states
} -returnCodes error -match glob -result {*ngspice stopped early, state B 1 CI 1 at slew 1.263 ns, load 0.001 pF}

test output-error-line {an ngspice error line fails, naming the point} -body {
    set broken [string map [list "P 0 2 3\n" "P 0 2 3\nError: measure  d1  trig(TARG) : out of interval\n"] $output]
    char::parse_group $broken "case" $states
} -returnCodes error -match glob -result {*state B 0 CI 0 at slew 0.3294 ns, load 0.0234 pF: ngspice: Error*}

test output-missing-grid {a flagged state without its whole grid fails} -body {
    set missing [regsub -line {^R 0 3 3 .*$} $output {}]
    char::parse_group $missing "case" $states
} -returnCodes error -match glob -result {*no measurement of state B 0 CI 0 at slew 1.263 ns, load 0.0234 pF*}

test output-wrong-flag {a flag that the search results do not give fails} -body {
    set wrong [string map {"F 1 1" "F 1 0"} $output]
    char::parse_group $wrong "case" $states
} -returnCodes error -match glob -result {*flagged state B 1 CI 1 as 0*}

test output-count {the transient count is two states at three search points and 32 more grid points each} -body {
    char::count_transients $output
} -result 70

test result-garbled {a result file that is not a dict fails} -body {
    set path [file join $scratch garbled.res]
    write_text $path "cell apsis_famir_1 corner\n"
    char::read_result $path
} -returnCodes error -match glob -result {*garbled*}

test lef-without-size {a LEF without a SIZE statement fails the Liberty area} -setup {
    set saved $char::root
    set char::root [scratch_tree lef]
    write_text [file join $char::root build lef apsis_famir_1.lef] "MACRO apsis_famir_1\n  CLASS CORE ;\nEND apsis_famir_1\n"
} -body {
    liberty::area apsis_famir_1
} -cleanup {
    set char::root $saved
} -returnCodes error -match glob -result {*no readable SIZE*}

# worst side state

proc two_states {first second} {
    dict create "0 0 0" [dict create d1 $first d2 1e-10] "1 0 0" [dict create d1 $second d2 1e-10]
}

test worst-second {the second state is picked when it is slower} -body {
    char::worst_state [two_states 1.0e-10 1.5e-10] 2 {0 0} d1
} -result 1

test worst-first {the first state is picked when it is slower} -body {
    char::worst_state [two_states 1.5e-10 1.0e-10] 2 {0 0} d1
} -result 0

test worst-none {no measured state fails} -body {
    char::worst_state {} 2 {0 0} d1
} -returnCodes error -match glob -result {no state was measured*}

test slowest-both-orders {a state slowest at only one search point is kept, in both orders} -body {
    lassign $char::search_points smallest middle largest
    set results {}
    foreach {point a b} [list $smallest 1e-10 2e-10 $middle 3e-10 2e-10 $largest 5e-10 4e-10] {
        dict set results "0 $point" [dict create d1 $a d2 $a]
        dict set results "1 $point" [dict create d1 $b d2 $b]
    }
    set forward [char::slowest_states $results 2]
    set results {}
    foreach {point a b} [list $smallest 2e-10 1e-10 $middle 2e-10 3e-10 $largest 4e-10 5e-10] {
        dict set results "0 $point" [dict create d1 $a d2 $a]
        dict set results "1 $point" [dict create d1 $b d2 $b]
    }
    list $forward [char::slowest_states $results 2]
} -result {{0 1} {0 1}}

test slowest-one {a state never slowest is dropped} -body {
    set results {}
    foreach point $char::search_points {
        dict set results "0 $point" [dict create d1 1e-10 d2 1e-10]
        dict set results "1 $point" [dict create d1 2e-10 d2 2e-10]
    }
    char::slowest_states $results 2
} -result 1

test tables-pick {each entry takes the slower state, per edge} -body {
    set parsed [char::parse_group $output "case" $states]
    set tables [char::group_tables tt [dict get $famir groups A_S_pos] $parsed "case"]
    set results [dict get $parsed results]
    set expected [expr {max([dict get $results "0 1 1" d1], [dict get $results "1 1 1" d1]) * 1e9}]
    expr {abs([lindex [dict get $tables tables cell_rise] 1 1] - $expected) < 1e-12}
} -result 1

# settling and step bound, just inside and just past

proc settled_case {level} {
    set parsed [char::parse_group $::output "case" $::states]
    set results [dict get $parsed results]
    dict for {key entry} $results {
        dict set results $key v1 $level
    }
    dict set parsed results $results
    char::group_tables tt [dict get $::famir groups A_S_pos] $parsed "case"
}

test settle-inside {an output at 98.1% of the rail counts as settled} -body {
    settled_case [expr {0.981 * 1.2}]
    return ok
} -result ok

test settle-past {an output at 97.9% of the rail at the end of its window fails} -body {
    settled_case [expr {0.979 * 1.2}]
} -returnCodes error -match glob -result {*output not settled*rise window*}

# a cell's own settling resistance lengthens its windows, which end 0.02 ns
# plus twice the sum of the ramp, 0.5 ns and the resistance times 0.3 pF
# after zero; one without keeps the default, and one that misses a corner
# fails
test settle-own {a cell's own settling resistance sets its window} -body {
    char::settle {settle_kohm {tt 200 ss 320}}
    set long [dict get [char::window tt 0.0186 0.3] end]
    char::settle {inputs {A}}
    set short [dict get [char::window tt 0.0186 0.3] end]
    list [format %.3f $long] [format %.3f $short]
} -result {121.082 16.082}

test settle-missing-corner {a settling resistance without ss fails} -body {
    char::settle {settle_kohm {tt 200}}
} -returnCodes error -result {settle_kohm 'tt 200' gives no resistance for ss}

test margin-own {a cell's own margin lengthens its windows and keeps the default step} -body {
    char::settle {margin_ns {tt 1.0 ss 1.6}}
    set long [char::window ss 0.0186 0.001]
    char::settle {inputs {A}}
    set short [char::window ss 0.0186 0.001]
    list [format %.3f [expr {[dict get $long t2] - [dict get $short t2]}]] [expr {[dict get $long step] == [dict get $short step]}]
} -result {0.800 1}

test margin-missing-corner {a margin without ss fails} -body {
    char::settle {margin_ns {tt 1.0}}
} -returnCodes error -result {margin_ns 'tt 1.0' gives no margin for ss}

test settle-garbled {a settling resistance that is not a number fails} -body {
    char::settle {settle_kohm {tt 200 ss fast}}
} -returnCodes error -result {settle_kohm 'tt 200 ss fast' gives no resistance for ss}

test step-bound-inside {0.99% off a 500 ps delay is within the bound} -body {
    set fine [dict create {0 0} [dict create d1 5e-10 s1 5e-10 d2 5e-10 s2 5e-10]]
    set coarse [dict create {0 0} [dict create d1 5.0495e-10 s1 5e-10 d2 5e-10 s2 5e-10]]
    expr {[lindex [char::step_error $coarse $fine] 0] <= 1}
} -result 1

test step-bound-past {1.01% off a 500 ps delay is past the bound} -body {
    set fine [dict create {0 0} [dict create d1 5e-10 s1 5e-10 d2 5e-10 s2 5e-10]]
    set coarse [dict create {0 0} [dict create d1 5e-10 s1 5e-10 d2 5e-10 s2 5.0505e-10]]
    expr {[lindex [char::step_error $coarse $fine] 0] > 1}
} -result 1

test step-bound-picoseconds {1.1 ps off a 30 ps slew is past the bound, 0.9 ps is not} -body {
    set fine [dict create {0 0} [dict create d1 3e-11 s1 3e-11 d2 3e-11 s2 3e-11]]
    set past [dict create {0 0} [dict create d1 3.11e-11 s1 3e-11 d2 3e-11 s2 3e-11]]
    set inside [dict create {0 0} [dict create d1 3.09e-11 s1 3e-11 d2 3e-11 s2 3e-11]]
    list [expr {[lindex [char::step_error $past $fine] 0] > 1}] [expr {[lindex [char::step_error $inside $fine] 0] <= 1}]
} -result {1 1}

# grid against the template

proc result_case {slews loads} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row 0.1
        }
        lappend rows $row
    }
    dict create cell apsis_famir_1 corner tt group A_CO slews $slews loads $loads \
        tables [dict create cell_rise $rows rise_transition $rows cell_fall $rows fall_transition $rows rise_power $rows fall_power $rows]
}

test grid-template {the template's grid is accepted} -body {
    liberty::check_grid [result_case $char::slews $char::loads] case
    return ok
} -result ok

test grid-extra-point {a grid with one slew more than the template fails} -body {
    liberty::check_grid [result_case [concat $char::slews 3.0] $char::loads] case
} -returnCodes error -match glob -result {*has 6 slews, the template has 5*}

test grid-extra-load {a grid with one load more than the template fails} -body {
    liberty::check_grid [result_case $char::slews [concat $char::loads 0.5]] case
} -returnCodes error -match glob -result {*has 8 loads, the template has 7*}

test grid-garbled-table {a table entry that is not a number fails} -body {
    set result [result_case $char::slews $char::loads]
    dict set result tables cell_rise [lreplace [dict get $result tables cell_rise] 2 2 {0.1 0.1 x 0.1 0.1 0.1 0.1}]
    liberty::check_grid $result case
} -returnCodes error -match glob -result {*table cell_rise holds 'x'*}

# footprints

test footprint-drives-share {two topologies give two footprints, and the two drives of one share it} -body {
    set footprints [liberty::footprints [char::read_cells [file join $cases cells_two_topologies.tcl]]]
    list [lsort [lsort -unique [dict values $footprints]]] \
        [dict get $footprints apsis_famir_1] [dict get $footprints apsis_famir_2] [dict get $footprints apsis_fa28_1]
} -result {{apsis_fa28 apsis_famir} apsis_famir apsis_famir apsis_fa28}

test footprint-no-drive {a cell name that ends in no drive fails} -body {
    liberty::footprints [dict create apsis_famir [char::cell $cells apsis_famir_1]]
} -returnCodes error -match glob -result {*apsis_famir ends in no drive*}

test footprint-drives-differ {two drives of one topology with another function fail} -body {
    set other [char::cell $cells apsis_faeven_1]
    liberty::footprints [dict create apsis_famir_1 [char::cell $cells apsis_famir_1] apsis_famir_2 $other]
} -returnCodes error -match glob -result {*apsis_famir_2 and apsis_famir_1 share the footprint apsis_famir but differ in outputs*}

test footprint-table-missing {a missing cell table fails} -body {
    char::read_cells [file join $scratch none.tcl]
} -returnCodes error -match glob -result {*cell table*not found*}

# whole runs in a scratch tree

test run-missing-netlist {a cell without its extracted netlist fails, naming cell, corner and group} -setup {
    set saved $char::root
    set char::root [scratch_tree missing]
} -body {
    char::run tt apsis_famir_1 A_S_pos
} -cleanup {
    set char::root $saved
} -returnCodes error -match glob -result {characterise apsis_famir_1 tt A_S_pos: missing netlist*}

test run-missing-table {a missing cell table fails} -setup {
    set saved $char::root
    set char::root [file join $scratch none]
} -body {
    char::read_cells
} -cleanup {
    set char::root $saved
} -returnCodes error -match glob -result {*cell table*not found*}

test run-stops-early {an ngspice run that quits after its first transient fails} -body {
    set netlist [file join $root build extracted apsis_famir_1.spice]
    set deck [char::group_deck apsis_famir_1 $famir tt A_S_pos $netlist]
    set text [dict get $deck text]
    set cut [string first "echo \"P 1 0 0\"" $text]
    set text "[string range $text 0 $cut-1]quit\n.endc\n.end\n"
    set log [char::run_spice [file join $scratch early] $text]
    char::parse_group $log "case" [dict get $deck states]
} -returnCodes error -match glob -result {*ngspice stopped early*}

test liberty-nothing-half {a bad result leaves no Liberty file behind} -setup {
    set saved $char::root
    set char::root [scratch_tree liberty]
    file mkdir [file join $char::root build lef]
    file copy [file join $root lef apsis_famir_1.lef] [file join $char::root build lef]
    set pins [dict create cell apsis_famir_1 corner tt group pins slews $char::slews loads $char::loads \
        capacitance [dict create A {rise {0.007} fall {0.007}} B {rise {0.007} fall {0.007}} CI {rise {0.005} fall {0.005}}] \
        leakage {{{A 0} 100}}]
    char::write_result [char::result_path tt apsis_famir_1 pins] $pins
    foreach group [dict keys [dict get $famir groups]] {
        set result [result_case $char::slews $char::loads]
        dict set result group $group
        char::write_result [char::result_path tt apsis_famir_1 $group] $result
    }
    set result [result_case [concat $char::slews 3.0] $char::loads]
    dict set result group CI_CO
    char::write_result [char::result_path tt apsis_famir_1 CI_CO] $result
} -body {
    set code [catch {liberty::write tt apsis_famir_1} message]
    list $code [string match "*CI_CO.res has 6 slews*" $message] \
        [file exists [file join $char::root build liberty apsis_carry_typ_1p20V_25C.lib]]
} -cleanup {
    set char::root $saved
} -result {1 1 0}

# functions

test function-precedence {XOR binds tighter than AND, as in Liberty} -body {
    list [char::evaluate {A^B&C} {A 1 B 0 C 0}] [verilog::expression {A^B&C}]
} -result {0 {(A ^ B) & C}}

test function-unknown-pin {a function naming a pin without a value fails} -body {
    char::evaluate {A&D} {A 1}
} -returnCodes error -match glob -result {*names D*}

test function-garbled {a function with a stray character fails} -body {
    verilog::expression {A & B $ C}
} -returnCodes error -match glob -result {*cannot read*}

test side-states-carry {A to CO is sensitised only where B and CI differ} -body {
    char::side_states $famir [dict get $famir groups A_CO]
} -result {{B 0 CI 1} {B 1 CI 0}}

# the Manchester section: listed side states, dynamic transients, setup
# searches and leakage read after precharge and evaluation

set mcc [char::cell $cells apsis_mcc4_1]
set setup_output [read_text [file join $cases mcc_P1_setup_tt.out]]
set pins_output [read_text [file join $cases mcc_pins_tt.out]]

proc highs {states} {
    lmap state $states {
        set high {}
        dict for {pin level} $state {
            if {$level} {
                lappend high $pin
            }
        }
        set high
    }
}

proc mcc_group {name args} {
    set group [dict get $::mcc groups $name]
    foreach {key value} $args {
        dict set group $key $value
    }
    return $group
}

test listed-states {CLK to CO0 takes its four listed states, not the enumeration} -body {
    highs [char::side_states $mcc [dict get $mcc groups CLK_CO0]]
} -result {G0 {P1 P2 P3 G0} {CI P0} {CI P0 P1 P2 P3}}

test listed-states-data {a data arc's listed states hold CLK low} -body {
    dict get [lindex [char::side_states $mcc [dict get $mcc groups P1_CO2]] 0] CLK
} -result 0

test listed-state-wrong {a listed state that does not sensitise the arc fails} -body {
    char::side_states $mcc [mcc_group CLK_CO0 states {{G1}}]
} -returnCodes error -result {CLK to CO0: the listed state {G1} does not make CO0 follow CLK as negative_unate}

test listed-state-unknown {a listed state naming a pin that is not a side input fails} -body {
    char::side_states $mcc [mcc_group CLK_CO0 states {{G0 G7}}]
} -returnCodes error -match glob -result {*names G7, which is not a side input}

test listed-state-twice {a state listed twice fails} -body {
    char::side_states $mcc [mcc_group CLK_CO0 states {{G0} {G0}}]
} -returnCodes error -match glob -result {*the state {G0} is listed twice}

test listed-none {a dynamic cell's group without a list of states fails} -body {
    char::side_states $mcc [dict remove [dict get $mcc groups CLK_CO0] states]
} -returnCodes error -result {CLK to CO0 of a dynamic cell lists no side states}

test listed-count {the section's 28 groups list 83 states} -body {
    set count 0
    dict for {name group} [dict get $mcc groups] {
        incr count [llength [char::side_states $mcc $group]]
    }
    list [dict size [dict get $mcc groups]] $count
} -result {28 83}

test dynamic-edges {the clock falls then rises, a data pin rises once} -body {
    list [char::transient_edges $mcc [dict get $mcc groups CLK_CO0]] [char::transient_edges $mcc [dict get $mcc groups P0_CO3]] \
        [char::transient_edges $famir [dict get $famir groups CI_CO]]
} -result {{{fall rise} {rise fall}} {rise rise} {{rise fall} {rise fall}}}

test dynamic-two-edges {a data arc of a dynamic cell with a falling edge fails} -body {
    char::transient_edges $mcc [mcc_group P0_CO3 edges {rise fall}]
} -returnCodes error -match glob -result {P0 to CO3 of a dynamic cell must be positive_unate with edges {rise}}

test dynamic-deck-clock {a data arc's deck drops CLK the cell's margin before the pin rises, and precharges from a DC point with CLK high} -body {
    char::settle $mcc
    set lines [char::dynamic_lines tt $mcc [dict get $mcc groups P0_CO0] [lindex [char::side_states $mcc [dict get $mcc groups P0_CO0]] 0] {0 0} 0]
    set clock [lsearch -inline -glob $lines "alter @v_CLK*"]
    set pin [lsearch -inline -glob $lines "alter @v_P0*"]
    regexp {\[ 0 1.2 (\S+)n 1.2 (\S+)n 0 \]} $clock -> clock_start clock_end
    regexp {\[ 0 0 (\S+)n 0 (\S+)n 1.2 \]} $pin -> pin_start pin_end
    list [expr {$clock_end < $pin_start}] [expr {abs($pin_start - $clock_end - 1.0) < 1e-6}]
} -result {1 1}

# setup searches

test setup-parse {the P1 search at tt gives each point the least passing setup of its S line and 1 ps} -body {
    set rows [char::parse_constraint $setup_output case 1]
    list [llength $rows] [format %.5f [lindex $rows 0 0]] [format %.5f [lindex $rows 2 1]]
} -result {3 -0.08025 0.00225}

test setup-garbled {a garbled search line fails, naming the transient} -body {
    char::parse_constraint [regsub -line {^(T 0 1 1 \S+) \S+} $setup_output {\1 0.0x}] case 1
} -returnCodes error -match glob -result {*slew 0.3294 ns of the pin, 0.3294 ns of the clock: garbled measurement line*}

test setup-mismatch {a result that is not among its passing transients fails} -body {
    char::parse_constraint [string map {"S 0 0 0 -8.125E-11" "S 0 0 0 -8.1E-11"} $setup_output] case 1
} -returnCodes error -match glob -result {*the result does not match its transients}

test setup-unbounded {a search that found no failing setup fails} -body {
    char::parse_constraint [regsub -line {^S 0 1 1 (\S+) (\S+) 1 1} $setup_output {S 0 1 1 \1 \2 0 1}] case 1
} -returnCodes error -match glob -result {*no boundary between passing and failing*}

test setup-wide {a search that stopped 2 ps short of its resolution fails} -body {
    char::parse_constraint [string map {"S 0 0 0 -8.125E-11 -8.1875E-11" "S 0 0 0 -8.125E-11 -8.325E-11"} $setup_output] case 1
} -returnCodes error -match glob -result {*ps between a failing and a passing setup}

test setup-not-monotonic {a failing setup above a passing one fails} -body {
    set first [lindex [regexp -all -inline -line {^T 0 0 0 \S+ \S+ 1$} $setup_output] 0]
    char::parse_constraint [string map [list $first "[string range $first 0 end-1]0"] $setup_output] case 1
} -returnCodes error -match glob -result {*failed above one that passed*}

test setup-missing-point {a point without its result fails} -body {
    char::parse_constraint [regsub -line {^S 0 2 2 .*$} $setup_output {}] case 1
} -returnCodes error -match glob -result {*no result for state 0 at slew 2.5074 ns of the pin, 2.5074 ns of the clock}

test setup-truncated {output that ends before DONE fails} -body {
    char::parse_constraint [string range $setup_output 0 [string first "S 0 1 1" $setup_output]-1] case 1
} -returnCodes error -match glob -result {*ngspice stopped early*}

# two states at every point, 50 and 80 ps, in both orders
proc two_searches {first second} {
    set text ""
    foreach point [char::constraint_walk] {
        lassign $point i j
        foreach k {0 1} value [list $first $second] {
            set hi [expr {$value * 1e-12}]
            set lo [expr {$hi - 0.5e-12}]
            append text "P 0 $i $j\nT $k $i $j $hi 0.01 1\nP 1 $i $j\nT $k $i $j $lo 0.5 0\nS $k $i $j $hi $lo 1 1 2\n"
        }
    }
    return "${text}DONE\n"
}

test setup-worst-both-orders {the larger of two states' setups is taken, in both orders} -body {
    list [lindex [char::parse_constraint [two_searches 50 80] case 2] 1 1] [lindex [char::parse_constraint [two_searches 80 50] case 2] 1 1]
} -result {0.081 0.081}

test setup-watched {P1 falling late from G0 is watched on CO1 to CO3} -body {
    char::constraint_states $mcc P1_setup
} -result {{{CI 0 P0 0 P2 0 P3 0 G0 1 G1 0 G2 0 G3 0} {CO1 CO2 CO3}}}

test setup-harmless {a listed state in which the pin raises no output fails} -body {
    set cell $mcc
    dict set cell constraints P1_setup states {{}}
    char::constraint_states $cell P1_setup
} -returnCodes error -match glob -result {*with P1 high the state {} raises no output*}

test setup-walk {the searches walk the grid from point to neighbouring point} -body {
    set walk [char::constraint_walk]
    set far {}
    foreach a [lrange $walk 0 end-1] b [lrange $walk 1 end] {
        if {abs([lindex $a 0] - [lindex $b 0]) + abs([lindex $a 1] - [lindex $b 1]) != 1} {
            lappend far "$a $b"
        }
    }
    list [llength $walk] $far
} -result {9 {}}

test setup-grid {a constraint result off the grid fails the Liberty writer} -body {
    liberty::check_constraint [dict create constraint_slews {0.0186 0.3294} values {{0 0} {0 0}}] case
} -returnCodes error -match glob -result {*is not on the constraint grid*}

test setup-interpolation {the specify setup lies between the table's points, as by hand} -body {
    set table [list fall_constraint CONSTRAINT_3x3 [dict create index_1 {{0.0186, 0.3294, 2.5074}} \
        index_2 {{0.0186, 0.3294, 2.5074}} values {{1, 2, 9} {3, 5, 9} {9, 9, 9}}] {}]
    set u [expr {(0.0966 - 0.0186) / (0.3294 - 0.0186)}]
    set hand [expr {(1 - $u) * ((1 - $u) * 1 + $u * 2) + $u * ((1 - $u) * 3 + $u * 5)}]
    expr {abs([verilog::interpolate $table 0.0966 0.0966] - $hand) < 1e-12}
} -result 1

test setup-outside {a point outside the constraint index fails} -body {
    verilog::bracket {0.0186 0.3294 2.5074} 3.0
} -returnCodes error -match glob -result {3.0 lies outside the index*}

# leakage of the section: 34 listed sets, each read after a precharge and an evaluation

proc mcc_pins {text} {
    set expected [dict create leakage {} capacitance {}]
    set deck [char::dynamic_pins_deck apsis_mcc4_1 $::mcc tt [file join $::root cdl apsis_mcc4_1.cdl]]
    char::parse_dynamic_pins $text case $::mcc 1.2 [dict get $deck expected]
}

test leakage-read {every listed state gives a reading after precharge and after evaluation} -body {
    set result [mcc_pins $pins_output]
    set first [lindex [dict get $result leakage] 0]
    list [llength [dict get $result leakage]] [highs [list [lindex $first 0]]] [format %.3f [lindex $first 1]]
} -result {68 CLK 425.312}

# state 1 holds G0 high: CO0 must be high after evaluation, the others low
proc level_case {level} {
    regsub -line {^L 1 0 (\S+) (\S+) (\S+)} $::pins_output "L 1 0 \\1 \\2 $level" text
    mcc_pins $text
}

test leakage-refused {a reading with CO1 at 10.1% of the supply, whose function is 0, is refused} -body {
    level_case [expr {0.101 * 1.2}]
} -returnCodes error -match glob -result {*leakage state {G0}: CO1 is 0.121 V, the function gives 0, so the reading is refused}

test leakage-accepted {a reading with CO1 at 9.9% of the supply is kept} -body {
    llength [dict get [level_case [expr {0.099 * 1.2}]] leakage]
} -result 68

test leakage-missing {a missing reading fails} -body {
    mcc_pins [regsub -line {^L 3 0 .*$} $pins_output {}]
} -returnCodes error -match glob -result {*leakage measured in 67 of 68 input states}

test leakage-garbled {a garbled reading fails} -body {
    mcc_pins [regsub -line {^(L 2 1 \S+ \S+) \S+} $pins_output {\1 high}]
} -returnCodes error -match glob -result {*garbled measurement line*}

# signoff's arcs check takes one side state as the slowest of a CLK arc of
# apsis_mcc4_1, and a state that cells.tcl lists is slower; each such item
# is re-simulated here: the table must lie within 5% or 2 ps of the slowest
# listed state, signoff's state must give signoff's figure, and the listed
# state must be slower than signoff's by more than 5%

source [file join $cases mcc_arcs_sampled.tcl]

foreach item $sampled {
    lassign $item corner group kind edge slew load table theirs state
    test sampled-$corner-$group-$kind-$edge "$group $kind $edge at $corner: the table holds the slowest listed state, which signoff's sampling missed" -body {
        set probe [char::probe $corner apsis_mcc4_1 $group $slew $load [file join $scratch sampled] [list $state]]
        set index [expr {($kind eq "delay" ? 0 : 1) + ($edge eq "rise" ? 0 : 2)}]
        set delay [expr {$edge eq "rise" ? 0 : 2}]
        set listed [char::side_states $mcc [dict get $mcc groups $group]]
        set slowest ""
        foreach listed_state $listed {
            set values [dict get $probe $listed_state]
            if {$slowest eq "" || [lindex $values $delay] > [lindex [dict get $probe $slowest] $delay]} {
                set slowest $listed_state
            }
        }
        set ours [expr {[lindex [dict get $probe $slowest] $index] * 1e3}]
        set other ""
        dict for {probed values} $probe {
            if {$probed ni $listed} {
                set other [expr {[lindex $values $index] * 1e3}]
            }
        }
        list [expr {abs($table - $ours) <= max(0.05 * $ours, 2.0)}] [expr {abs($other - $theirs) <= max(0.05 * $theirs, 2.0)}] \
            [expr {$ours > 1.05 * $other}]
    } -result {1 1 1}
}

# committed views

test liberty-footprints {every cell of both committed Liberty files carries its topology's footprint} -body {
    set wrong {}
    set count 0
    foreach name {apsis_carry_typ_1p20V_25C apsis_carry_slow_1p08V_125C} {
        set library [verilog::read_liberty [file join $root liberty $name.lib]]
        foreach cell [verilog::children $library cell] {
            incr count
            set footprint [string trim [verilog::attribute $cell cell_footprint] \"]
            if {$footprint ne [liberty::footprint [lindex $cell 1]]} {
                lappend wrong "$name [lindex $cell 1] '$footprint'"
            }
        }
    }
    list $count $wrong
} -result {16 {}}

test verilog-specify-entries {each specify delay of every cell is the typical table entry at 0.0966 ns and 0.0234 pF (nine arcs in each of five full adders, four in the XOR2, six in the half adder and 28 in the Manchester section, whose data arcs give their rise for both)} -body {
    set library [verilog::read_liberty [file join $root liberty apsis_carry_typ_1p20V_25C.lib]]
    set wrong {}
    set count 0
    foreach cell [verilog::children $library cell] {
        set text [read_text [file join $root verilog [lindex $cell 1].v]]
        foreach pin [verilog::children $cell pin] {
            foreach timing [verilog::children $pin timing] {
                if {[verilog::attribute $timing timing_type] eq "setup_falling"} continue
                set related [verilog::attribute $timing related_pin]
                set when [verilog::attribute $timing when]
                set rise [format %.3f [verilog::entry [lindex [verilog::children $timing cell_rise] 0] 0.0966 0.0234]]
                if {[verilog::attribute $timing timing_type] eq "combinational_rise"} {
                    set fall $rise
                } else {
                    set fall [format %.3f [verilog::entry [lindex [verilog::children $timing cell_fall] 0] 0.0966 0.0234]]
                }
                set line "($related => [lindex $pin 1]) = ($rise, $fall);"
                if {$when ne ""} {
                    set line "if ([verilog::expression $when]) $line"
                }
                if {[string first $line $text] < 0} {
                    lappend wrong "[lindex $cell 1]: $line"
                }
                incr count
            }
        }
    }
    list $count $wrong
} -result {83 {}}

test verilog-setup-entries {each setup of the Manchester section is its typical table between the grid's points at 0.0966 ns on both pins} -body {
    set library [verilog::read_liberty [file join $root liberty apsis_carry_typ_1p20V_25C.lib]]
    set cell [verilog::child $library cell apsis_mcc4_1]
    set text [read_text [file join $root verilog apsis_mcc4_1.v]]
    set wrong {}
    set count 0
    foreach pin [verilog::children $cell pin] {
        foreach timing [verilog::children $pin timing] {
            if {[verilog::attribute $timing timing_type] ne "setup_falling"} continue
            set value [format %.3f [verilog::interpolate [lindex [verilog::children $timing fall_constraint] 0] 0.0966 0.0966]]
            set line "\$setup(negedge [lindex $pin 1], negedge CLK, $value);"
            if {[string first $line $text] < 0} {
                lappend wrong $line
            }
            incr count
        }
    }
    list $count $wrong
} -result {9 {}}

test liberty-cut {a Liberty file cut short fails to read} -body {
    set text [read_text [file join $root liberty apsis_carry_typ_1p20V_25C.lib]]
    set path [file join $scratch cut.lib]
    write_text $path [string range $text 0 [expr {[string length $text] / 2}]]
    verilog::read_liberty $path
} -returnCodes error -match regexp -result {not closed|has no '\)'|'' after}

test liberty-missing {a missing Liberty file fails} -body {
    verilog::read_liberty [file join $scratch none.lib]
} -returnCodes error -match glob -result {*not found*}

# between grid points: CI to CO of apsis_famir_1 falling at ss, at the input
# slew and load of u_famir.fa3 on the routed back edge of adder_famir in the
# run of doc/ripple.rst (0.1068 ns, 0.0104 pF), against the committed table

source [file join $root bench charge_sum.tcl]

# one table of the first timing (or internal_power) group of a pin from a
# related pin in a committed Liberty
proc liberty_table {name cellname pinname related kind {group timing}} {
    set library [verilog::read_liberty [file join $::root liberty $name.lib]]
    set pin [verilog::child [verilog::child $library cell $cellname] pin $pinname]
    foreach timing [verilog::children $pin $group] {
        if {[string trim [verilog::attribute $timing related_pin] \"] eq $related} {
            return [lindex [verilog::children $timing $kind] 0]
        }
    }
    error "no $related to $pinname $group of $cellname in $name"
}

proc carry_fall_table {} {
    liberty_table apsis_carry_slow_1p08V_125C apsis_famir_1 CO CI cell_fall
}

# the same table with some load columns taken out
proc without_loads {table loads} {
    set index_1 [verilog::attribute $table index_1]
    set index_2 [split [string map {" " ""} [join [verilog::attribute $table index_2] ,]] ,]
    set keep {}
    set kept {}
    foreach load $index_2 {
        lappend keep [expr {[lsearch -real $loads $load] < 0}]
        if {[lindex $keep end]} {
            lappend kept $load
        }
    }
    set rows {}
    foreach row [verilog::attribute $table values] {
        set values {}
        foreach value [split [string map {" " ""} $row] ,] flag $keep {
            if {$flag} {
                lappend values $value
            }
        }
        lappend rows [join $values ", "]
    }
    list [lindex $table 0] [lindex $table 1] [dict create index_1 $index_1 index_2 [list [join $kept ", "]] values $rows] {}
}

# the slowest side state's falling delay in ngspice at one slew and load, in ns
proc carry_fall_spice {slew load} {
    set probe [char::probe ss apsis_famir_1 CI_CO $slew $load [file join $::scratch between]]
    tcl::mathfunc::max {*}[lmap values [dict values $probe] {lindex $values 2}]
}

test probe-group-missing {a probe of a group that cells.tcl does not hold fails} -body {
    char::probe ss apsis_famir_1 CI_S 0.1 0.01 [file join $::scratch probe]
} -returnCodes error -match glob -result {*apsis_famir_1 ss CI_S at 0.1 ns and 0.01 pF: no such timing group*}

test probe-short {probe output with one state's measurement missing fails} -body {
    char::parse_group_lines "R 0 0 0 [string repeat {1e-10 } 11]\nDONE\n" case 2
} -returnCodes error -match glob -result {*ngspice gave 1 of 2 measurements}

test probe-garbled {a garbled probe measurement fails} -body {
    char::parse_group_lines "R 0 0 0 [string repeat {1e-10 } 10]fast\nDONE\n" case 1
} -returnCodes error -match glob -result {*garbled measurement line*}

test probe-stopped {probe output that ends before DONE fails} -body {
    char::parse_group_lines "R 0 0 0 [string repeat {1e-10 } 11]\n" case 1
} -returnCodes error -match glob -result {*ngspice gave 1 of 1 measurements}

test between-points {between grid points the table lies within 1% of ngspice, and without the loads 0.004 and 0.01 pF it falls more than 3% short} -body {
    set measured [carry_fall_spice 0.1068 0.0104]
    set table [carry_fall_table]
    set with [charge::lookup $table 0.1068 0.0104]
    set without [charge::lookup [without_loads $table {0.004 0.01}] 0.1068 0.0104]
    list [expr {abs($with / $measured - 1) < 0.01}] [expr {$without / $measured < 0.97}] [expr {$without / $measured > 0.9}]
} -result {1 1 1}

# a transition table at the slowest slew and a middle load, where the output
# edge is short against the window: fall_transition of A to CO of
# apsis_fatg_1 at tt, in the state the table holds (B high, CI low), against
# a ten times finer step
test transition-slow-slew {the typical fall_transition of apsis_fatg_1 A to CO at 2.5074 ns and 0.01 pF lies within 5% or 2 ps of a ten times finer step} -body {
    set probe [char::probe tt apsis_fatg_1 A_CO 2.5074 0.01 [file join $::scratch transition] {} 10]
    set fine [lindex [dict get $probe {B 1 CI 0}] 3]
    set table [verilog::entry [liberty_table apsis_carry_typ_1p20V_25C apsis_fatg_1 CO A fall_transition] 2.5074 0.01]
    if {abs($table - $fine) > max(0.05 * $fine, 0.002)} {
        error [format "table %.1f ps, ngspice %.1f ps" [expr {$table * 1e3}] [expr {$fine * 1e3}]]
    }
    return ok
} -result ok

# the internal energy of a Manchester data arc at one point: the probe's
# transients read by the table's own definition (group_tables on a grid of
# that one point, so the slowest listed state is taken), in fJ
proc data_energy {corner cellname groupname slew load fineness folder} {
    set cell [char::cell [char::read_cells] $cellname]
    set results {}
    set k 0
    dict for {state entry} [char::probe_entries $corner $cellname $groupname $slew $load $folder {} $fineness] {
        dict set results "$k 0 0" $entry
        incr k
    }
    set saved [list $char::slews $char::loads]
    set char::slews [list $slew]
    set char::loads [list $load]
    try {
        set tables [char::group_tables $corner [dict get $cell groups $groupname] \
            [dict create results $results slowest [lsort -integer [lmap key [dict keys $results] {lindex $key 0}]]] "energy" $cell]
    } finally {
        lassign $saved char::slews char::loads
    }
    expr {[lindex [dict get $tables tables rise_power] 0 0] * 1e3}
}

# the internal energy of a Manchester data arc at the slowest slew: the
# rising CO's energy subtracts the leakage read at the input's edge over the
# whole window, and that reading moves with the step, so the table lies
# about a factor of 4 from a ten times finer step; kept as a listed miss at
# signoff's factor of 1.35 for energy
listed_miss energy-mcc-data-arc {the typical rise_power of apsis_mcc4_1 P1 to CO2 at 2.5074 ns and 0.0234 pF lies within a factor of 1.35 of a ten times finer step} {
    set fine [data_energy tt apsis_mcc4_1 P1_CO2 2.5074 0.0234 10 [file join $::scratch energy]]
    set table [expr {[verilog::entry [liberty_table apsis_carry_typ_1p20V_25C apsis_mcc4_1 CO2 P1 rise_power internal_power] 2.5074 0.0234] * 1e3}]
    if {max($table, $fine) <= 1.35 * min($table, $fine)} {
        list held
    } else {
        format "table %.2f fJ, ngspice %.2f fJ" $table $fine
    }
} held

test without-loads {taking the added loads out of a table leaves the kit's five} -body {
    split [string map {" " ""} [join [verilog::attribute [without_loads [carry_fall_table] {0.004 0.01}] index_2] ,]] ,
} -result {0.001 0.0234 0.0648 0.18 0.3}

test search-points {the side states are searched at the smallest, middle and largest grid points} -body {
    set char::search_points
} -result {{0 0} {2 3} {4 6}}

test step-points {the step is held at the four corners of the grid and at the slowest slew into every load} -body {
    char::step_points
} -result {{0 0} {0 6} {4 0} {4 1} {4 2} {4 3} {4 4} {4 5} {4 6}}

# the run again of a point: an RC output whose 20% to 80% rise is about
# 144.5 ps, measured at a 20 ps step, runs again at 14.45 ps when the edge
# limit lies 1% above the edge, and once only when it lies 1% below; an
# output that never rises fails
proc refine_case {name limit {resistance 1k}} {
    set w [dict create edge_limit $limit edge_divisor 10]
    set measure "meas tran s1 trig v(out) val=0.2 rise=1 targ v(out) val=0.8 rise=1"
    set lines [list "refine case" "v1 in 0 pwl 0 0 1n 0 1.1n 1" "r1 in out $resistance" "c1 out 0 100f" \
        ".control" "set num_threads=1" "echo \"P 0 0 0\"" "tran 20p 3n 0 20p" $measure \
        {*}[char::refine_lines $w 1 "0 0 0" 3.0 [list $measure]] "echo \"R 0 0 0 \$&s1\"" "echo DONE" ".endc" ".end"]
    set output [char::run_spice [file join $::scratch refine $name] [join $lines \n]\n]
    foreach line [split $output \n] {
        char::check_line [string trim $line] "refine case" "point 0 0 0"
    }
    list [char::count_transients $output] [format %.1f [expr {[lindex [regexp -inline -line {^R 0 0 0 (\S+)$} $output] 1] * 1e12}]]
}

test refine-just-past {an edge 1% short of the limit runs again at a tenth of the edge} -body {
    refine_case past 0.146
} -result {2 144.7}

test refine-inside {an edge 1% above the limit runs once} -body {
    refine_case inside 0.143
} -result {1 144.5}

test refine-no-edge {an output that never crosses 80% fails} -body {
    refine_case none 0.146 1meg
} -returnCodes error -match glob -result {*ngspice*}

# at tt, 2.5074 ns and 0.01 pF the window is 4.179 + 0.5 + 0.25 = 4.929 ns,
# its step 49.29 ps and the limit ten steps; the stop is two windows after
# 0.02 ns, and 0.01 ns more
test refine-lines {a two-edge point compares the shorter edge with the limit and runs again at it over the divisor} -body {
    char::settle {inputs {A}}
    set w [char::window tt 2.5074 0.01]
    set lines [char::refine_lines $w 2 "1 4 2" [dict get $w stop] {{meas one}}]
    list [format %.4g [dict get $w edge_limit]] [lrange $lines 0 4] [lrange $lines 5 end]
} -result {0.4929 {{let edge = s1} {if s2 < edge} {let edge = s2} end {if edge < 4.929e-10}} {{let fine = edge / 10} {echo "P 1 4 2"} {tran $&fine 9.888n 0 $&fine} {meas one} end}}

test refine-fineness {a ten times finer run keeps the limit and divides the step of both runs by ten} -body {
    char::settle {inputs {A}}
    set coarse [char::window ss 2.5074 0.01]
    set fine [char::window ss 2.5074 0.01 10]
    list [expr {[dict get $coarse edge_limit] == [dict get $fine edge_limit]}] \
        [format %.4f [expr {[dict get $coarse step] / [dict get $fine step]}]] [dict get $coarse edge_divisor] [dict get $fine edge_divisor]
} -result {1 10.0000 10 100}

# step settings against a ten times finer step at the points of the step study

foreach corner {tt ss} {
    foreach group {A_S_pos CI_CO} {
        test step-$corner-$group "scaled steps of $group at $corner stay within 1% or 1 ps of a ten times finer step" -body {
            set netlist [file join $root build extracted apsis_famir_1.spice]
            set check [char::step_check apsis_famir_1 $famir $corner $group $netlist [file join $scratch step $corner $group]]
            if {[dict get $check worst] > 1} {
                error "[format %.2f [dict get $check worst]] of the bound at [dict get $check where]"
            }
            return ok
        } -result ok
    }
}

file delete -force $scratch
exit [expr {[suite_summary characterise.test] > 0}]
