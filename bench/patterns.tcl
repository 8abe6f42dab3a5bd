#!/usr/bin/env tclsh
# usage: tclsh bench/patterns.tcl [OUT]
# Patterns are written msb first, A and B with eight digits each.

namespace eval patterns {
    variable width 8
    variable chosen {a 00000001 b 01111111 ci 0}
}

# the rule of Example 7.1 (Digital Integrated Circuits, Section 7.3.1): a
# carry generated at bit 0 with CI at 0, propagate in bits 1 to 6, and equal
# A7 and B7, so that the carry ripples through every bit and S7 rises
proc patterns::fault {pattern} {
    variable width
    foreach key {a b ci} {
        if {![dict exists $pattern $key]} {
            return "$pattern has no $key"
        }
    }
    foreach key {a b} {
        set word [dict get $pattern $key]
        if {![regexp "^\[01\]{$width}\$" $word]} {
            return "[string toupper $key] = $word is not $width binary digits"
        }
    }
    if {[dict get $pattern ci] ne "0"} {
        return "CI = [dict get $pattern ci], where the carry of bit 0 must be generated with CI at 0"
    }
    set a [dict get $pattern a]
    set b [dict get $pattern b]
    for {set bit 0} {$bit < $width} {incr bit} {
        set digit_a [string index $a end-$bit]
        set digit_b [string index $b end-$bit]
        if {$bit == 0} {
            if {$digit_a ne "1" || $digit_b ne "1"} {
                return "A0 = $digit_a and B0 = $digit_b, where bit 0 must generate its carry"
            }
        } elseif {$bit < $width - 1} {
            if {$digit_a eq $digit_b} {
                return "A$bit = B$bit = $digit_a, where bit $bit must propagate"
            }
        } elseif {$digit_a ne $digit_b} {
            return "A$bit = $digit_a and B$bit = $digit_b differ, so S$bit would not rise"
        }
    }
    return ""
}

proc patterns::check {pattern} {
    set fault [fault $pattern]
    if {$fault ne ""} {
        error "patterns: $fault"
    }
    return $pattern
}

# every pattern of the rule, from all words of A and B
proc patterns::enumerate {} {
    variable width
    set words {}
    for {set value 0} {$value < (1 << $width)} {incr value} {
        lappend words [binary $value]
    }
    set found {}
    foreach a $words {
        foreach b $words {
            set pattern [list a $a b $b ci 0]
            if {[fault $pattern] eq ""} {
                lappend found $pattern
            }
        }
    }
    return $found
}

proc patterns::binary {value} {
    variable width
    set digits ""
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        append digits [expr {($value >> $bit) & 1}]
    }
    return $digits
}

# every input inverted, which the noise benches run as well
proc patterns::inverse {pattern} {
    set result {}
    foreach key {a b ci} {
        dict set result $key [string map {0 1 1 0} [dict get $pattern $key]]
    }
    return $result
}

proc patterns::chosen {} {
    variable chosen
    set all [enumerate]
    if {[lsearch -exact $all $chosen] < 0} {
        error "patterns: the chosen pattern $chosen is not among the [llength $all] that the rule allows"
    }
    return $chosen
}

proc patterns::format_pattern {name pattern} {
    return "$name a [dict get $pattern a] b [dict get $pattern b] ci [dict get $pattern ci]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set ripple [patterns::chosen]
        set lines [list "# written by bench/patterns.tcl" "count [llength [patterns::enumerate]]" \
            [patterns::format_pattern ripple $ripple] \
            [patterns::format_pattern ripple_inverse [patterns::inverse $ripple]]]
        if {[llength $argv] > 0} {
            file mkdir [file dirname [lindex $argv 0]]
            set channel [open [lindex $argv 0] w]
            puts $channel [join $lines \n]
            close $channel
        }
        puts [join [lrange $lines 1 end] \n]
    } message]} {
        puts stderr $message
        exit 1
    }
}
