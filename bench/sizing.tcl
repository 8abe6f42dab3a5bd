#!/usr/bin/env tclsh
# usage: tclsh bench/sizing.tcl CELL [RUN]
#
# Sizing sweep of a full adder on its hand-written schematic cdl/CELL.cdl. Each
# device takes the width parameter of its group (the CDL's comment line above
# it) and type: wcn and wcp in the carry gate, wsn and wsp in the sum gate, win
# and wip in the output inverters. bench/sizing.sp drives a two-cell ripple
# and measures each point.

namespace eval sizing {
    variable bench [file dirname [file normalize [info script]]]
    variable root [file dirname $bench]
    variable ports {A B CI S CO VDD VSS}
    variable groups {{carry gate} c {sum gate} s {output inverters} i}
    variable models {sg13_lv_nmos n sg13_lv_pmos p}

    # corner: model section, temperature, supply
    variable corners {
        tt {mos_tt 25 1.2}
        ss {mos_ss 125 1.08}
    }

    # per cell: the bounds each width is checked against (um, least and
    # greatest per group) and the grid of the sweep. The rows of apsis_fa28_1
    # hold at most 0.60 um of NMOS and 0.77 um of PMOS, which keep the gate
    # ends 0.07 um (Gat.d) from the tie diffusion. apsis_famir_1 keeps the
    # bounds and grid of its first sweep, so that the run named in its
    # schematic repeats; its grid holds points wider than its rows (0.62 um
    # NMOS and the two wider inverters), and none of them was chosen. The
    # smallest inverter pair, 0.42/0.62 um, keeps a drive-1 output above half
    # the drive of sg13g2_inv_1 (0.74/1.12 um); the 5 fF load of this bench
    # alone would not ask for it.
    variable cells {
        apsis_famir_1 {
            limits {
                wcn {0.15 0.62} wcp {0.15 0.69}
                wsn {0.30 0.62} wsp {0.30 0.74}
                win {0.15 0.90} wip {0.15 1.20}
            }
            carry_n {0.30 0.42 0.52 0.62}
            carry_p {0.42 0.58 0.69}
            sum {{0.30 0.30} {0.30 0.52} {0.42 0.74}}
            inverter {{0.42 0.62} {0.62 0.90} {0.90 1.20}}
        }
        apsis_fa28_1 {
            limits {
                wcn {0.15 0.60} wcp {0.15 0.77}
                wsn {0.30 0.60} wsp {0.30 0.77}
                win {0.15 0.60} wip {0.15 0.77}
            }
            carry_n {0.30 0.42 0.52 0.60}
            carry_p {0.58 0.69 0.77}
            sum {{0.30 0.30} {0.30 0.52} {0.30 0.77}}
            inverter {{0.42 0.62} {0.52 0.77}}
        }
    }
}

proc sizing::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "sizing has no grid for $name (it has [dict keys $cells])"
    }
    return [dict get $cells $name]
}

# the schematic as a subcircuit named cell, each width replaced by its
# group's parameter, the schematic's widths as the defaults
proc sizing::parametrise {name path} {
    variable ports
    variable groups
    variable models
    if {[catch {open $path} handle]} {
        error "no schematic $path"
    }
    set lines [split [read $handle] \n]
    close $handle
    set group {}
    set inside 0
    set devices {}
    set defaults {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> subckt pins]} {
            if {$subckt ne $name} continue
            set pins [regexp -all -inline {\S+} $pins]
            if {$pins ne $ports} {
                error "$path: $name has ports '$pins', the sizing bench drives '$ports'"
            }
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 2
            break
        }
        if {$line eq "" || [string match {\*.*} $line]} continue
        if {[string index $line 0] eq "*"} {
            set label [string trim [string range $line 1 end]]
            if {[dict exists $groups $label]} {
                set group [dict get $groups $label]
            }
            continue
        }
        if {![regexp {^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)\s+ng=1$} \
                $line -> device d g s b model width length]} {
            error "$path line $number: not a device line the bench reads: $line"
        }
        if {$group eq {}} {
            error "$path line $number: M$device comes before any of the groups [dict keys $groups]"
        }
        if {![dict exists $models $model]} {
            error "$path line $number: M$device is a $model, not one of [dict keys $models]"
        }
        set parameter w$group[dict get $models $model]
        if {![dict exists $defaults $parameter]} {
            dict set defaults $parameter $width
        } elseif {[dict get $defaults $parameter] ne $width} {
            error "$path line $number: M$device is $width wide, other devices of $parameter are [dict get $defaults $parameter]; one parameter cannot hold both"
        }
        lappend devices "XM$device $d $g $s $b $model w=\{$parameter\} l=$length ng=1"
    }
    if {$inside != 2} {
        error "$path has no complete .SUBCKT $name"
    }
    foreach parameter {wcn wcp wsn wsp win wip} {
        if {![dict exists $defaults $parameter]} {
            error "$path: $name has no device for $parameter"
        }
    }
    set header ".subckt cell $ports"
    dict for {parameter width} $defaults { append header " $parameter=$width" }
    return [join [list "* $name from $path, widths as parameters" $header {*}$devices .ends] \n]
}

# the schematic's own widths as a point of the sweep (um)
proc sizing::widths {name} {
    variable root
    set text [parametrise $name [file join $root cdl $name.cdl]]
    regexp -line {^\.subckt cell .*$} $text header
    set point {}
    foreach {- parameter width} [regexp -all -inline {(w[csi][np])=(\S+)n} $header] {
        dict set point $parameter [expr {$width / 1000.0}]
    }
    return $point
}

proc sizing::check_widths {limits point} {
    dict for {name width} $point {
        lassign [dict get $limits $name] low high
        set hundredths [expr {round($width * 100)}]
        if {abs($width * 100 - $hundredths) > 1e-6 || $width < $low - 1e-9 || $width > $high + 1e-9} {
            error "$name = $width um is off the 0.01 um grid or outside $low to $high um"
        }
    }
}

proc sizing::substitute {text pattern replacement} {
    if {[regsub -line -- $pattern $text $replacement text] != 1} {
        error "sizing.sp has no line matching $pattern"
    }
    return $text
}

# measurements from ngspice's output; each must be a number
proc sizing::measurements {log where} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$where: measurement $name $value"
            }
            dict set result $name $value
        }
    }
    foreach name {ci_co_rise ci_co_fall t_carry t_sum t_add8 e_edge edp} {
        if {![dict exists $result $name]} {
            error "$where: no $name in the ngspice output"
        }
    }
    return $result
}

proc sizing::simulate {run corner point} {
    variable bench
    variable corners
    lassign [dict get $corners $corner] section temp vdd
    set handle [open [file join $bench sizing.sp]]
    set deck [read $handle]
    close $handle

    set deck [substitute $deck {^\.lib cornerMOSlv\.lib mos_tt$} ".lib cornerMOSlv.lib $section"]
    set deck [substitute $deck {^\.temp .*$} ".temp $temp"]
    set deck [substitute $deck {^\.param vdd=.*$} ".param vdd=$vdd"]
    set widths {}
    dict for {name width} $point { append widths " $name=${width}u" }
    set deck [substitute $deck {^\.param wcn=.*$} ".param$widths"]

    set path [file join $run point.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    set log [exec sh -c "cd '$run' && ngspice -b point.sp 2>&1"]
    return [measurements $log "$corner [dict values $point]"]
}

# the entry with the least first element; a list of {value point ...}
proc sizing::least {entries} {
    if {[llength $entries] == 0} {
        error "no point to choose from"
    }
    foreach entry $entries {
        if {![string is double -strict [lindex $entry 0]]} {
            error "point [lindex $entry 1] has no number to rank: [lindex $entry 0]"
        }
    }
    return [lindex [lsort -real -index 0 $entries] 0]
}

# the chosen point from a list of {edp point t_add8}: the fastest of those
# whose product lies within the tolerance (a fraction) of the least product
proc sizing::choose {entries tolerance} {
    set bound [expr {[lindex [least $entries] 0] * (1.0 + $tolerance)}]
    set near {}
    foreach entry $entries {
        if {[lindex $entry 0] <= $bound} {
            lappend near [list [lindex $entry 2] [lindex $entry 1]]
        }
    }
    return [lindex [least $near] 1]
}

proc sizing::row {point result} {
    set widths [lmap width [dict values $point] {format %5.2f $width}]
    format "%s  %7.1f %7.1f %7.1f %7.1f %8.1f %7.2f %8.2f" [join $widths " "] \
        [expr {[dict get $result ci_co_rise] * 1e12}] [expr {[dict get $result ci_co_fall] * 1e12}] \
        [expr {[dict get $result t_carry] * 1e12}] [expr {[dict get $result t_sum] * 1e12}] \
        [expr {[dict get $result t_add8] * 1e12}] [expr {[dict get $result e_edge] * 1e15}] \
        [expr {[dict get $result edp] * 1e24}]
}

# the run folder with the kit's ngspice set-up and the parametrised schematic
proc sizing::prepare {name run} {
    variable root
    global env
    file mkdir $run
    if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    set handle [open [file join $run cell.sp] w]
    puts $handle [parametrise $name [file join $root cdl $name.cdl]]
    close $handle
}

proc sizing::sweep {name run} {
    set grid [cell $name]
    set limits [dict get $grid limits]
    prepare $name $run

    set heading "  wcn   wcp   wsn   wsp   win   wip   co_r    co_f   carry     sum     add8  e_edge      edp"
    set units   "  (widths um)                       (ps)    (ps)    (ps)    (ps)     (ps)    (fJ)   (fJ ns)"

    # full grid at tt
    set start [clock milliseconds]
    set rows {}
    puts "$name, tt, 1.20 V, 25 C"
    puts $heading
    puts $units
    foreach wcn [dict get $grid carry_n] {
        foreach wcp [dict get $grid carry_p] {
            foreach sum [dict get $grid sum] {
                foreach inverter [dict get $grid inverter] {
                    set point [dict create wcn $wcn wcp $wcp wsn [lindex $sum 0] wsp [lindex $sum 1] \
                        win [lindex $inverter 0] wip [lindex $inverter 1]]
                    check_widths $limits $point
                    set result [simulate $run tt $point]
                    lappend rows [list [dict get $result edp] $point $result]
                    puts [row $point $result]
                }
            }
        }
    }

    # the six best products at tt are rerun at ss, because the block is timed
    # at the slow corner. The products near the least differ by less than the
    # bench can tell, so of the points within 1% of the least product at ss
    # the one with the shortest 8-bit ripple is taken.
    set ranked [lsort -real -index 0 $rows]
    puts "\nlowest add8 x e_edge at tt"
    puts $heading
    foreach entry [lrange $ranked 0 5] { puts [row [lindex $entry 1] [lindex $entry 2]] }

    puts "\nthe same points at ss, 1.08 V, 125 C"
    puts $heading
    set slow {}
    foreach entry [lrange $ranked 0 5] {
        set point [lindex $entry 1]
        set result [simulate $run ss $point]
        lappend slow [list [dict get $result edp] $point [dict get $result t_add8]]
        puts [row $point $result]
    }

    set chosen [choose $slow 0.01]
    puts "\nchosen: [join [lmap {name width} $chosen {format "%s=%.2fu" $name $width}] " "]"
    puts "[expr {[llength $rows] + [llength $slow]}] transients in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh bench/sizing.tcl CELL \[RUN\]"
        exit 2
    }
    set name [lindex $argv 0]
    set run [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/sizing/$name"}]]
    if {[catch {sizing::sweep $name $run} message]} {
        puts stderr "sizing $name: $message"
        exit 1
    }
}
