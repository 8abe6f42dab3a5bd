#!/usr/bin/env tclsh

set bench [file dirname [file normalize [info script]]]
set run [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/sizing"}]]
file mkdir $run

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run

set fd [open [file join $bench famir_sizing.sp]]
set template [read $fd]
close $fd

# corner: model section, temperature, supply
set corners {
    tt {mos_tt 25 1.2}
    ss {mos_ss 125 1.08}
}

# drawn row limits in um, min and max per device group
set limits {
    wcn {0.15 0.62} wcp {0.15 0.69}
    wsn {0.30 0.62} wsp {0.30 0.74}
    win {0.15 0.90} wip {0.15 1.20}
}

set carry_n {0.30 0.42 0.52 0.62}
set carry_p {0.42 0.58 0.69}
set sum_sizes {{0.30 0.30} {0.30 0.52} {0.42 0.74}}
# the smallest inverter pair, 0.42/0.62 um, keeps a drive-1 output above half the
# drive of sg13g2_inv_1 (0.74/1.12 um); the 5 fF load of this bench alone would not ask for it
set inverter_sizes {{0.42 0.62} {0.62 0.90} {0.90 1.20}}

proc check_widths {point} {
    global limits
    dict for {name width} $point {
        lassign [dict get $limits $name] low high
        set hundredths [expr {round($width * 100)}]
        if {abs($width * 100 - $hundredths) > 1e-6 || $width < $low - 1e-9 || $width > $high + 1e-9} {
            error "$name = $width um is off the 0.01 um grid or outside $low to $high um"
        }
    }
}

proc substitute {text pattern replacement} {
    if {[regsub -line -- $pattern $text $replacement text] != 1} {
        error "famir_sizing.sp has no line matching $pattern"
    }
    return $text
}

proc simulate {corner point} {
    global corners template run
    check_widths $point
    lassign [dict get $corners $corner] section temp vdd

    set deck [substitute $template {^\.lib cornerMOSlv\.lib mos_tt$} ".lib cornerMOSlv.lib $section"]
    set deck [substitute $deck {^\.temp .*$} ".temp $temp"]
    set deck [substitute $deck {^\.param vdd=.*$} ".param vdd=$vdd"]
    set widths {}
    dict for {name width} $point { append widths " $name=${width}u" }
    set deck [substitute $deck {^\.param wcn=.*$} ".param$widths"]

    set path [file join $run point.sp]
    set fd [open $path w]
    puts -nonewline $fd $deck
    close $fd

    set log [exec sh -c "cd '$run' && ngspice -b point.sp 2>&1"]
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$corner [dict values $point]: measurement $name $value"
            }
            dict set result $name $value
        }
    }
    foreach name {t_carry t_sum t_add8 e_edge edp} {
        if {![dict exists $result $name]} {
            error "$corner [dict values $point]: no $name in the ngspice output"
        }
    }
    return $result
}

proc row {point result} {
    set widths [lmap width [dict values $point] {format %5.2f $width}]
    format "%s  %7.1f %7.1f %7.1f %7.1f %8.1f %7.2f %8.2f" [join $widths " "] \
        [expr {[dict get $result ci_co_rise] * 1e12}] [expr {[dict get $result ci_co_fall] * 1e12}] \
        [expr {[dict get $result t_carry] * 1e12}] [expr {[dict get $result t_sum] * 1e12}] \
        [expr {[dict get $result t_add8] * 1e12}] [expr {[dict get $result e_edge] * 1e15}] \
        [expr {[dict get $result edp] * 1e24}]
}

set heading "  wcn   wcp   wsn   wsp   win   wip   co_r    co_f   carry     sum     add8  e_edge      edp"
set units   "  (widths um)                       (ps)    (ps)    (ps)    (ps)     (ps)    (fJ)   (fJ ns)"

# full grid at tt
set start [clock milliseconds]
set rows {}
puts "tt, 1.20 V, 25 C"
puts $heading
puts $units
foreach wcn $carry_n {
    foreach wcp $carry_p {
        foreach sum $sum_sizes {
            foreach inverter $inverter_sizes {
                set point [dict create wcn $wcn wcp $wcp wsn [lindex $sum 0] wsp [lindex $sum 1] \
                    win [lindex $inverter 0] wip [lindex $inverter 1]]
                set result [simulate tt $point]
                lappend rows [list [dict get $result edp] $point $result]
                puts [row $point $result]
            }
        }
    }
}

# the six best products at tt are rerun at ss, and the best of them at ss is taken
# because the block is timed at the slow corner
set ranked [lsort -real -index 0 $rows]
puts "\nlowest add8 x e_edge at tt"
puts $heading
foreach entry [lrange $ranked 0 5] { puts [row [lindex $entry 1] [lindex $entry 2]] }

puts "\nthe same points at ss, 1.08 V, 125 C"
puts $heading
set slow {}
foreach entry [lrange $ranked 0 5] {
    set point [lindex $entry 1]
    set result [simulate ss $point]
    lappend slow [list [dict get $result edp] $point]
    puts [row $point $result]
}

set chosen [lindex [lsort -real -index 0 $slow] 0 1]
puts "\nchosen: [join [lmap {name width} $chosen {format "%s=%.2fu" $name $width}] " "]"
puts "[expr {[llength $rows] + [llength $slow]}] transients in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
