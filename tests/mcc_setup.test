package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases mcc_setup]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mcc_setup.test.[pid]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source [file join $root bench mcc_setup_post.tcl]
file mkdir $scratch

set typ apsis_carry_typ_1p20V_25C.lib
set slow apsis_carry_slow_1p08V_125C.lib
set good_typ [file join liberty $typ]
set good_slow [file join liberty $slow]
set constraints [mcc_setup::constraints [char::read_cells]]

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

# a Liberty folder of the fixture's files, one of them left out with ""
proc folder {name typ_file slow_file} {
    set path [file join $::scratch $name]
    file mkdir $path
    foreach file [list $typ_file $slow_file] target [list $::typ $::slow] {
        if {$file ne ""} {
            file copy -force [file join $::cases $file] [file join $path $target]
        }
    }
    return $path
}

# the stored run at tt with one measurement line changed or taken out
proc stored {{name ""} {value ""}} {
    set text [read_text [file join $::cases run_tt.txt]]
    if {$name eq ""} {
        return $text
    }
    set pattern "(?m)^$name\\s+=\[^\\n\]*\\n"
    if {![regexp $pattern $text]} {
        error "the stored run has no $name"
    }
    if {$value eq "-"} {
        regsub $pattern $text "" text
    } else {
        regsub $pattern $text "$name = $value\n" text
    }
    return $text
}

proc judged {text {corner tt} {vdd 1.2}} {
    mcc_setup::judge [mcc_setup::measurements $text] $corner $vdd $::constraints
}

proc misses {text} {
    lindex [judged $text] 0
}

# constraints of cells.tcl
test watched-p2 {P2 falling with G1 high leaves CO1 high, so CO0, CO2 and CO3 are watched} -body {
    foreach constraint $constraints {
        if {[dict get $constraint name] eq "P2_setup"} {
            return [list [dict get $constraint high] [dict get $constraint watched]]
        }
    }
} -result {G1 {CO0 CO2 CO3}}

test watched-count {the nine constraints watch 33 outputs at each end} -body {
    set count 0
    foreach constraint $constraints {
        incr count [llength [dict get $constraint watched]]
    }
    list [llength $constraints] $count
} -result {9 33}

# the late end, by hand: a constraint of 0.2 ns puts the edge 0.2 ns before
# CLK, the late end 0.06 ns later at 0.14 ns; one of -0.15 ns puts it 0.15 ns
# after CLK, the late end 0.045 ns later at -0.195 ns
test late-positive {0.2 ns moves to 0.14 ns} -body {
    format %.6f [mcc_setup::late 0.2]
} -result 0.140000

test late-negative {-0.15 ns moves to -0.195 ns, later and never scaled toward 0} -body {
    format %.6f [mcc_setup::late -0.15]
} -result -0.195000

test late-garbled {a constraint that is not a number fails} -body {
    mcc_setup::late 0.1x
} -returnCodes error -result {mcc_setup: the constraint '0.1x' is not a number}

# generator on the Liberty fixture
test generator-values {the fixture gives each corner its own middle entries} -body {
    set corners [mcc_setup::read_corners [folder good $good_typ $good_slow] $constraints]
    list [dict get $corners tt vdd] [dict get $corners tt values P0_setup] [dict get $corners tt values G3_setup] \
        [dict get $corners ss vdd] [dict get $corners ss values P0_setup] [dict get $corners ss values G3_setup]
} -result {1.2 -0.1011 -0.3174 1.08 -0.1358 -0.4163}

test generator-middle {the middle entry is read, not a corner of the table} -body {
    set corners [mcc_setup::read_corners [folder middle typ_middle.lib $good_slow] $constraints]
    dict get $corners tt values CI_setup
} -result -0.284

test generator-deck {the deck chooses each constraint and its late end by the corner's supply} -body {
    set text [mcc_setup::deck [folder deck $good_typ $good_slow]]
    list [regexp -all -line {^X\S+ .* apsis_mcc4_1$} $text] [regexp -all -line {^\.meas tran peak_} $text] \
        [lsearch -inline -all [split $text \n] {.param *_p0 = *}] \
        [lsearch -inline [split $text \n] {.meas tran liberty_vdd *}]
} -result {18 66 {{.param setup_p0 = {corner_tt ? -0.1011 : corner_ss ? -0.1358 : 0}} {.param late_p0 = {corner_tt ? -0.13143 : corner_ss ? -0.17654 : 0}}} {.meas tran liberty_vdd param='corner_tt ? 1.2 : corner_ss ? 1.08 : 0'}}

test generator-edges {the early edge of P0 has its 50% point at the constraint before CLK's} -body {
    set text [mcc_setup::deck [folder edges $good_typ $good_slow]]
    lsearch -inline [split $text \n] {Vp0_early *}
} -result {Vp0_early p0_early_p0 0 pwl(0 {vdd} {clock - (setup_p0)*1e-9 - ramp/2} {vdd} {clock - (setup_p0)*1e-9 + ramp/2} 0)}

test generator-committed {the committed deck is the generator's output from the Liberty its title names} -body {
    set committed [read_text [file join $root bench mcc_setup.sp]]
    if {![regexp {^mcc_setup, generated by bench/mcc_setup.tcl from (\S+)/apsis_carry_typ_1p20V_25C.lib and } $committed -> source]} {
        error "the committed deck names no Liberty folder in its first line"
    }
    expr {[mcc_setup::deck [file join $root $source]] eq $committed}
} -result 1

test generator-missing-table {a pin without its setup_falling table fails, naming the pin} -body {
    mcc_setup::deck [folder missing_table typ_missing_table.lib $good_slow]
} -returnCodes error -match glob -result {mcc_setup: corner tt, */apsis_carry_typ_1p20V_25C.lib, apsis_mcc4_1 pin P2 has 0 setup_falling fall_constraint tables against CLK, not 1}

test generator-garbled {a garbled middle entry fails, naming the pin and the entry} -body {
    mcc_setup::deck [folder garbled typ_garbled_value.lib $good_slow]
} -returnCodes error -match glob -result {mcc_setup: corner tt, */apsis_carry_typ_1p20V_25C.lib, apsis_mcc4_1 pin G1 holds '-0.28x55' in its fall_constraint table}

test generator-missing-corner {a folder without the slow Liberty fails, naming the corner} -body {
    mcc_setup::deck [folder missing_corner $good_typ ""]
} -returnCodes error -match glob -result {mcc_setup: corner ss has no Liberty */apsis_carry_slow_1p08V_125C.lib}

test generator-wrong-supply {a Liberty whose nominal voltage is not its corner's fails} -body {
    mcc_setup::deck [folder wrong_supply $good_slow $good_slow]
} -returnCodes error -match glob -result {mcc_setup: */apsis_carry_typ_1p20V_25C.lib gives nom_voltage '1.08', and corner tt runs at 1.2 V}

test generator-command {the command writes the deck and exits 0, and fails with 1 on a missing corner} -body {
    set written [file join $scratch command.sp]
    exec tclsh [file join $root bench mcc_setup.tcl] [folder command $good_typ $good_slow] $written
    set status [catch {exec tclsh [file join $root bench mcc_setup.tcl] [folder command_bad $good_typ ""] $written} message]
    list [string range [read_text $written] 0 8] $status [string match "*corner ss has no Liberty*" $message]
} -result {mcc_setup 1 1}

# post script on the stored run of the schematic at tt
test post-holding {every constraint of the stored run holds at both ends} -body {
    misses [stored]
} -result 0

test post-report {the report gives the misses, each constraint's value and its levels at both ends} -body {
    lassign [judged [stored]] misses rows
    set lines [split [mcc_setup::report $misses $rows] \n]
    list [llength $lines] [lindex $lines 0] [lsearch -inline $lines p0_setup_ns*] [llength [lsearch -all $lines *_early_pct*]] \
        [llength [lsearch -all $lines *_late_pct*]]
} -result {28 {misses = 0} {p0_setup_ns = -0.1011} 9 9}

test post-early-glitch {a constraint whose early end glitches counts one miss} -body {
    set text [stored peak_g0_early_co0 0.5]
    lassign [judged $text] misses rows
    list $misses [lsearch -inline [split [mcc_setup::report $misses $rows] \n] miss:*]
} -result {1 {miss: G0_setup at its constraint, CO0 reaches 41.667% of the supply}}

test post-late-quiet {a constraint whose late end stays low counts one miss} -body {
    set text [stored peak_p1_late_co1 0.01]
    lassign [judged $text] misses rows
    list $misses [lsearch -inline [split [mcc_setup::report $misses $rows] \n] miss:*]
} -result {1 {miss: P1_setup 30% of its constraint later, every watched CO stays below 10% of the supply (CO1 at 0.833%)}}

test post-both {one early glitch and one quiet late end are two misses} -body {
    set text [stored peak_g0_early_co0 0.5]
    regsub -line {^peak_p1_late_co1\s+=.*$} $text {peak_p1_late_co1 = 0.01} text
    misses $text
} -result 2

# 10% of 1.2 V is 0.12 V
test post-just-past {an early peak just past 10% of the supply counts} -body {
    misses [stored peak_ci_early_co0 0.1201]
} -result 1

test post-just-under {an early peak just under 10% of the supply does not count} -body {
    misses [stored peak_ci_early_co0 0.1199]
} -result 0

test post-late-just-under {a late peak just under 10% of the supply counts} -body {
    misses [stored peak_ci_late_co0 0.1199]
} -result 1

test post-late-just-past {a late peak just past 10% of the supply does not count} -body {
    misses [stored peak_ci_late_co0 0.1201]
} -result 0

test post-worst-order {the highest watched output is reported, whichever it is} -body {
    set first [stored peak_g3_early_co2 0.05]
    regsub -line {^peak_g3_early_co3\s+=.*$} $first {peak_g3_early_co3 = 0.03} first
    set second [stored peak_g3_early_co2 0.03]
    regsub -line {^peak_g3_early_co3\s+=.*$} $second {peak_g3_early_co3 = 0.05} second
    lmap text [list $first $second] {
        set row [lindex [judged $text] 1 end]
        list [dict get $row early_output] [format %.4f [dict get $row early]]
    }
} -result {{CO2 0.0417} {CO3 0.0417}}

test post-missing {a missing measurement fails, naming it} -body {
    judged [stored peak_g3_late_co3 -]
} -returnCodes error -result {mcc_setup: the run printed no peak_g3_late_co3}

test post-garbled {a garbled measurement fails, naming it} -body {
    judged [stored peak_p0_early_co0 1.17e-0x]
} -returnCodes error -result {mcc_setup: the run printed peak_p0_early_co0 = '1.17e-0x', not a number}

test post-failed {a failed measurement fails, naming it} -body {
    judged [stored setup_g2_ns failed]
} -returnCodes error -result {mcc_setup: the run printed setup_g2_ns = 'failed', not a number}

test post-late-shift {a late end that is not 30% of the constraint later fails} -body {
    judged [stored late_p3_ns -0.1351]
} -returnCodes error -result {mcc_setup: P3_setup: the deck's late end is at -0.1351 ns, and -0.1351 ns moved 30% of its magnitude later is -0.17563 ns}

test post-other-corner {the stored tt run judged as ss fails} -body {
    judged [stored] ss 1.08
} -returnCodes error -result {mcc_setup: the deck took the constraints of the Liberty for 1.2 V at corner ss (1.08 V)}

test post-no-corner {a supply that matches no Liberty fails} -body {
    judged [stored liberty_vdd 0]
} -returnCodes error -result {mcc_setup: the deck took the constraints of the Liberty for 0 V at corner tt (1.2 V)}

test post-unknown-corner {a corner that the Liberty does not have fails} -body {
    judged [stored] nokit 1.2
} -returnCodes error -result {mcc_setup: corner 'nokit' is not one of the Liberty's (tt, ss)}

test post-command {the script prints misses = 0 from SIGNOFF_DIR, and exits 1 on a missing measurement} -body {
    set run [file join $scratch post]
    file mkdir $run
    write_text [file join $run run.log] [stored]
    set printed [exec env SIGNOFF_DIR=$run SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 tclsh [file join $root bench mcc_setup_post.tcl]]
    write_text [file join $run run.log] [stored peak_ci_late_co2 -]
    set status [catch {exec env SIGNOFF_DIR=$run SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 tclsh [file join $root bench mcc_setup_post.tcl]} message]
    list [lindex [split $printed \n] 0] $status $message
} -result {{misses = 0} 1 {mcc_setup: the run printed no peak_ci_late_co2}}

test post-no-log {a run folder without its log fails} -body {
    exec env SIGNOFF_DIR=[file join $scratch empty] SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 tclsh [file join $root bench mcc_setup_post.tcl]
} -returnCodes error -match glob -result {mcc_setup: run log */empty/run.log not found}

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "mcc_setup.test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
