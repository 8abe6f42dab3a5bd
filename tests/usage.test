package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases usage]
set usage [file join $root block usage]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] usage.test.[pid]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
file mkdir $scratch

proc report {kind} {
    set path [file join $::scratch $kind.lyrdb]
    exec $::python [file join $::cases report.py] $path $kind
    return $path
}

# exit status and output of one of the probe's counters
proc run {script args} {
    set status [catch {exec $::python [file join $::usage $script] {*}$args 2>@1} output]
    return [list $status $output]
}

# rule counts of the whole report

test drc-count {two M1.b markers and one M1.a are counted by rule} -body {
    run drc_count.py [report markers]
} -result {0 {M1.b 2
M1.a 1
all 3}}

test drc-count-none {a report whose M1.b holds no marker gives 0} -body {
    run drc_count.py [report no_markers]
} -result {0 {M1.b 0
M1.a 1
all 1}}

test drc-count-no-rule {a report without rule M1.b fails} -body {
    run drc_count.py [report no_m1b]
} -match glob -result {1 {*is no DRC report with rule M1.b*}}

test drc-count-missing {a missing report fails} -body {
    run drc_count.py [file join $scratch none.lyrdb]
} -match glob -result {1 *}

test drc-count-garbled {a report cut off at half its length fails} -body {
    set path [report markers]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cut [file join $scratch cut.lyrdb]
    set channel [open $cut w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    run drc_count.py $cut
} -match glob -result {1 *}

# M1.b markers per abutment row

test abutment-rows {each M1.b marker is counted in its own row, and only there} -body {
    lassign [run abutment.py count [report markers]] status output
    set found {}
    foreach line [split $output \n] {
        if {![regexp {M1.b 0$} $line]} {
            lappend found $line
        }
    }
    list $status [llength [split $output \n]] $found
} -result {0 24 {{sg13g2_fill_1 | apsis_famir_1 | sg13g2_fill_1: M1.b 1} {sg13g2_fill_1 | apsis_faodd_1 | sg13g2_fill_1: M1.b 1}}}

test abutment-outside {an M1.b marker above the last row fails} -body {
    run abutment.py count [report outside]
} -match glob -result {1 {*lies outside the rows*}}

test abutment-no-rule {a report without rule M1.b fails} -body {
    run abutment.py count [report no_m1b]
} -match glob -result {1 {*holds no rule M1.b*}}

test abutment-missing {a missing report fails} -body {
    run abutment.py count [file join $scratch none.lyrdb]
} -match glob -result {1 *}

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "usage.test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
