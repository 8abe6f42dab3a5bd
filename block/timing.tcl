# CORNER=ss|tt openroad -exit -no_init block/timing.tcl, from the project's root after make block
# The one SPEF that the flow extracts stands for the wiring at both corners.

source [file join [file dirname [info script]] slack.tcl]

set results build/block/results/ihp-sg13g2/apsis_adders/base
set kit $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# corners
set corners {
    ss {period 3.1 kit sg13g2_stdcell_slow_1p08V_125C.lib apsis build/liberty/apsis_carry_slow_1p08V_125C.lib}
    tt {period 2.0 kit sg13g2_stdcell_typ_1p20V_25C.lib apsis build/liberty/apsis_carry_typ_1p20V_25C.lib}
}

# bit-0 input pin and bit-7 sum pin of every adder
set paths {
    adder_famir {u_famir.fa0/A u_famir.fa7/S}
    adder_fa28  {u_fa28.fa0/A u_fa28.fa7/S}
    adder_fatg  {u_fatg.fa0/A u_fatg.fa7/S}
    adder_fapair {u_fapair.fa0/A u_fapair.fa7/S}
    adder_kit   {u_kit.fa0.xp/A u_kit.fa7.xs/X}
    adder_synth {u_synth_in.flop\[0\].ff/Q u_synth_out.flop\[7\].ff/D}
}

if {![info exists ::env(CORNER)] || ![dict exists $corners $::env(CORNER)]} {
    error "timing: set CORNER to one of [dict keys $corners]"
}
set corner $::env(CORNER)
set setting [dict get $corners $corner]
foreach file [list $results/6_final.odb $results/6_final.sdc $results/6_final.spef] {
    if {![file exists $file]} {
        error "timing: $file is missing"
    }
}

read_liberty $kit/[dict get $setting kit]
read_liberty [dict get $setting apsis]
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# another period: CLK high for 40% of it, and port delays of 20% of it as in constraint.sdc
set period [dict get $setting period]
if {abs([get_property [get_clocks core_clock] period] - $period) > 1e-6} {
    create_clock -name core_clock -period $period -waveform [list 0 [expr {0.4 * $period}]] [get_ports clk]
    set_propagated_clock [get_clocks core_clock]
    set_input_delay [expr {0.2 * $period}] -clock core_clock [all_inputs -no_clocks]
    set_output_delay [expr {0.2 * $period}] -clock core_clock [all_outputs]
}

# block
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
puts [format "die %.2f um by %.2f um, core %.2f um by %.2f um" \
    [expr {double([$die dx]) / $units}] [expr {double([$die dy]) / $units}] \
    [expr {double([$core dx]) / $units}] [expr {double([$core dy]) / $units}]]
report_design_area

set count [dict create]
foreach instance [$block getInsts] {
    dict incr count [[$instance getMaster] getName]
}
foreach master [lsort [dict keys $count]] {
    puts [format "cells %-20s %5d" $master [dict get $count $master]]
}

# slack and paths
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
set verdict [slack_verdict $corner $setup $hold]
puts [format "slack %s %.1f ns setup %.3f ns hold %.3f ns %s" $corner $period $setup $hold $verdict]
dict for {adder pins} $paths {
    lassign $pins from to
    puts "path $adder $corner $from to $to"
    report_checks -path_delay max -through [get_pins $from] -through [get_pins $to] \
        -fields {slew cap input_pins} -digits 3
}
if {$verdict eq "violated"} {
    exit 1
}
