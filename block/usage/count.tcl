# The apsis cells after each resizing stage of one probe run, the resizer's
# summary lines of each stage log, the cells of the final netlist and its
# setup slack. Run by block/usage/Makefile in openroad with RESULTS_DIR,
# LOG_DIR and REPORTS_DIR set.

set stages {1_synth 2_1_floorplan 3_4_place_resized 4_1_cts 5_1_grt 6_final}

# the resizer also swaps the symmetric inputs A, B and CI, so each adder's
# inputs are held to the source's x_reg, y_reg and z_reg of its bit
proc apsis_counts {odb_file} {
    set db [odb::dbDatabase_create]
    odb::read_db $db $odb_file
    set counts [dict create]
    set swapped 0
    set rewired 0
    set unpowered 0
    foreach inst [[[$db getChip] getBlock] getInsts] {
        set master [[$inst getMaster] getName]
        if {![string match apsis_* $master]} {
            continue
        }
        dict incr counts $master
        foreach pin {VDD VSS} {
            set iterm [$inst findITerm $pin]
            if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
                incr unpowered
            }
        }
        # the database escapes the brackets of bus names
        set name [string map {\\ {}} [$inst getName]]
        regexp {^bit_\[([0-9]+)\]} $name -> bit
        set nets {}
        foreach pin {A B CI} {
            set net [[$inst findITerm $pin] getNet]
            lappend nets [expr {$net eq "NULL" ? "" : [string map {\\ {}} [$net getName]]}]
        }
        set written [list "x_reg\[$bit\]" "y_reg\[$bit\]" "z_reg\[$bit\]"]
        if {$nets eq $written} {
            continue
        } elseif {[lsort $nets] eq [lsort $written]} {
            incr swapped
        } else {
            incr rewired
        }
    }
    odb::dbDatabase_destroy $db
    return [list $counts $swapped $rewired $unpowered]
}

proc format_counts {counts} {
    if {[dict size $counts] == 0} {
        return "none"
    }
    set words {}
    foreach master [lsort [dict keys $counts]] {
        lappend words "$master [dict get $counts $master]"
    }
    return [join $words ", "]
}

# cells per stage
foreach stage $stages {
    set odb_file [file join $::env(RESULTS_DIR) $stage.odb]
    if {[file exists $odb_file]} {
        lassign [apsis_counts $odb_file] counts swapped rewired unpowered
        set line "cells $stage: [format_counts $counts], inputs swapped $swapped, on other nets $rewired"
        # the supply pins are joined in floorplan
        if {$stage eq "6_final"} {
            append line ", supply pins open $unpowered"
        }
        puts $line
    } else {
        puts "cells $stage: no database"
    }
}

# resizer lines per stage
foreach stage $stages {
    set log_file [file join $::env(LOG_DIR) $stage.log]
    if {![file exists $log_file]} {
        continue
    }
    set channel [open $log_file]
    foreach line [split [read $channel] \n] {
        if {[regexp {RSZ-00(51|43)} $line]} {
            puts "resize $stage: [string trim $line]"
        }
    }
    close $channel
}

# final netlist
set netlist [file join $::env(RESULTS_DIR) 6_final.v]
if {[file exists $netlist]} {
    set counts [dict create]
    set channel [open $netlist]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(apsis_\w+)\s} $line -> master]} {
            dict incr counts $master
        }
    }
    close $channel
    puts "netlist 6_final.v: [format_counts $counts]"
} else {
    puts "netlist 6_final.v: missing"
}

# final setup slack
set finish [file join $::env(REPORTS_DIR) 6_finish.rpt]
if {[file exists $finish]} {
    set channel [open $finish]
    if {[regexp {\nwns max (\S+)} [read $channel] -> wns]} {
        puts "slack 6_finish: wns $wns ns"
    } else {
        puts "slack 6_finish: no wns in the report"
    }
    close $channel
} else {
    puts "slack 6_finish: no report"
}
