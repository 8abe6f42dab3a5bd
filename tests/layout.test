package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

# layout/build.tcl on cell scripts that must fail: each runs in a scratch copy
# of the layout sources, with an earlier output in place that must go

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout.test.[pid]]

proc magicrc {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $path]} {
        error "$path not found"
    }
    return $path
}

# build one case cell in a fresh scratch tree; returns exit code, output and
# the views left in build/
proc build_case {cell} {
    set tree [file join $::scratch $cell]
    file delete -force $tree
    foreach folder {layout cdl template build/gds build/mag build/lef} {
        file mkdir [file join $tree $folder]
    }
    foreach path {layout/row.tcl layout/build.tcl template/sg13g2_row.tcl} {
        file copy [file join $::root $path] [file join $tree $path]
    }
    file copy [file join $::cases $cell.tcl] [file join $tree layout $cell.tcl]
    file copy [file join $::cases $cell.cdl] [file join $tree cdl $cell.cdl]
    foreach {folder suffix} {gds gds mag mag lef lef} {
        set stale [open [file join $tree build $folder $cell.$suffix] w]
        puts $stale "output of an earlier build"
        close $stale
    }
    set rc [magicrc]
    set here [pwd]
    cd $tree
    set code [catch {exec env CELL=$cell magic -dnull -noconsole -rcfile $rc layout/build.tcl </dev/null 2>@1} output options]
    cd $here
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "magic did not run: $output"
        }
        set code [lindex $status 2]
    }
    set left {}
    foreach {folder suffix} {gds gds mag mag lef lef} {
        if {[file exists [file join $tree build $folder $cell.$suffix]]} {
            lappend left $folder
        }
    }
    return [list $code $output $left]
}

test layout-case-noproc {a cell script calling a missing procedure fails, naming the cell} -body {
    lassign [build_case apsis_case_noproc] code output left
    list [expr {$code != 0}] \
        [regexp {layout apsis_case_noproc: invalid command name "row::no_such_procedure"} $output] $left
} -result {1 1 {}}

test layout-case-nopin {a cell script leaving a port unlabelled fails, naming the cell and pin} -body {
    lassign [build_case apsis_case_nopin] code output left
    list [expr {$code != 0}] [regexp -line {layout apsis_case_nopin: pins not labelled: Y$} $output] $left
} -result {1 1 {}}

test layout-case-short-input {an input pin 5 nm short of two Via1 landings fails} -body {
    lassign [build_case apsis_case_short_input] code output left
    list [expr {$code != 0}] \
        [regexp {layout apsis_case_short_input: pin A from x 0.3 to 0.995 um is shorter than two Via1 landings \(0.7 um\)} $output] $left
} -result {1 1 {}}

test layout-case-gate-low {a gate end 5 nm inside Gat.d of the substrate tie fails} -body {
    lassign [build_case apsis_case_gate_low] code output left
    list [expr {$code != 0}] [regexp {layout apsis_case_gate_low: gate at x 0.72 runs from 0.215 to} $output] $left
} -result {1 1 {}}

test layout-case-gate-high {a gate end 5 nm inside Gat.d of the well tie fails} -body {
    lassign [build_case apsis_case_gate_high] code output left
    list [expr {$code != 0}] [regexp {layout apsis_case_gate_high: gate at x 0.72 runs from [0-9.]+ to 3.565} $output] $left
} -result {1 1 {}}

test layout-case-short-output {an output pin shorter than two Via1 landings fails} -body {
    lassign [build_case apsis_case_short_output] code output left
    list [expr {$code != 0}] \
        [regexp {layout apsis_case_short_output: pin Y from y 0.67 to 1.33 um is shorter than two Via1 landings \(0.7 um\)} $output] $left
} -result {1 1 {}}

test layout-case-low-crossing {a crossing whose Via1 cuts sit 5 nm inside V1.b fails} -body {
    lassign [build_case apsis_case_low_crossing] code output left
    list [expr {$code != 0}] [regexp {layout apsis_case_low_crossing: crossing at x 0.72 from y 1.22 to 1.625 um puts its Via1 cuts closer than V1.b} $output] $left
} -result {1 1 {}}

test layout-case-close-cut {a gate cut whose halves end 5 nm inside Gat.b fails} -body {
    lassign [build_case apsis_case_close_cut] code output left
    list [expr {$code != 0}] \
        [regexp {layout apsis_case_close_cut: gate cut at x 0.72: halves end at 1.5 and 1.675 um, closer than Gat.b \(0.18 um\)} $output] $left
} -result {1 1 {}}

test layout-case-tight-step {a diffusion step 5 nm short of Act.c beyond the wider gate fails} -body {
    lassign [build_case apsis_case_tight_step] code output left
    list [expr {$code != 0}] \
        [regexp {layout apsis_case_tight_step: diffusion step between gates at x 0.72 and 1.075: no room for Act.c \(0.005 um short\)} $output] $left
} -result {1 1 {}}

test layout-case-short-riser {an input pin standing 5 nm short of two Via1 landings fails} -body {
    lassign [build_case apsis_case_short_riser] code output left
    list [expr {$code != 0}] \
        [regexp {layout apsis_case_short_riser: pin A from y 1.1 to 1.795 um is shorter than two Via1 landings \(0.7 um\)} $output] $left
} -result {1 1 {}}

test layout-case-cut-at-limits {a gate cut, a diffusion step and a standing pin exactly at their limits build} -body {
    lassign [build_case apsis_case_cut_at_limits] code output left
    list $code $left
} -result {0 {gds mag lef}}

test layout-case-at-limits {an input pin and a gate exactly at their limits build} -body {
    lassign [build_case apsis_case_at_limits] code output left
    list $code $left
} -result {0 {gds mag lef}}

test layout-case-half-low {an NMOS-only gate starting 5 nm inside Gat.d of the substrate tie fails} -body {
    lassign [build_case apsis_case_half_low] code output left
    list [expr {$code != 0}] [regexp {layout apsis_case_half_low: gate at x 0.72 starts at 0.215 um, below 0.22 um} $output] $left
} -result {1 1 {}}

test layout-case-half-high {a long PMOS-only gate ending 5 nm inside Gat.d of the well tie fails} -body {
    lassign [build_case apsis_case_half_high] code output left
    list [expr {$code != 0}] [regexp {layout apsis_case_half_high: gate at x 0.72 ends at 3.565 um, above 3.56 um} $output] $left
} -result {1 1 {}}

test layout-case-narrow-neck {a neck of diffusion 5 nm under Act.a fails} -body {
    lassign [build_case apsis_case_narrow_neck] code output left
    list [expr {$code != 0}] [regexp {layout apsis_case_narrow_neck: neck from x 0.4 to 0.9 is 0.145 um wide, under Act.a} $output] $left
} -result {1 1 {}}

test layout-case-half-at-limits {one-row gates and a neck exactly at their limits build} -body {
    lassign [build_case apsis_case_half_at_limits] code output left
    list $code $left
} -result {0 {gds mag lef}}

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "layout.test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
