package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases adders]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] adders.test.[pid]]

# compile and run the testbench on a folder of models; returns passed and failed
proc run_bench {folder} {
    set models [glob -nocomplain [file join $folder *.v]]
    if {[llength $models] == 0} {
        error "no Verilog models in $folder"
    }
    file mkdir $::scratch
    set image [file join $::scratch adders.vvp]
    file delete $image
    exec iverilog -o $image [file join $::root tests adders_tb.v] {*}$models 2>@1
    set output [exec vvp -n $image 2>@1]
    if {![regexp -line {^adders_tb: (\d+) passed, (\d+) failed$} $output -> passed failed]} {
        error "adders_tb printed no closing line:\n$output"
    }
    return [list $passed $failed]
}

test models {the five full adders add on all eight codes each (40 checks), the XOR2 and the half adder on all four codes each (8 checks), the even-odd chain on 11 words, and the Manchester section on all 512 codes of CI, P and G in precharge and in evaluation (1024 checks)} -body {
    run_bench [file join $::root verilog]
} -result {1083 0}

foreach patch [lsort [glob [file join $cases *.patch]]] {
    set name [file rootname [file tail $patch]]
    test planted-$name "the model with $name fails the testbench" -setup {
        set copy [file join $scratch $name]
        file delete -force $copy
        file mkdir $copy
        file copy [file join $root verilog] [file join $copy verilog]
    } -body {
        exec patch -s -p1 -d $copy -i $patch
        lindex [run_bench [file join $copy verilog]] 1
    } -match regexp -result {^[1-9][0-9]*$}
}

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "adders.test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
