#!/usr/bin/env tclsh
# usage: tclsh char/verilog.tcl CELL...

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

namespace eval verilog {
    # specify delays are read here from the typical tables
    variable slew 0.0966
    variable load 0.0234
}

# Liberty text as nested groups: {name args attributes children}
proc verilog::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    foreach token [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+\-!&|^']+|[(){}:;,]|\S} $text] {
        lappend tokens $token
    }
    return $tokens
}

proc verilog::parse_group {tokensName positionName {nested 0}} {
    upvar $tokensName tokens $positionName position
    set attributes {}
    set children {}
    while {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {$token eq "\}"} {
            incr position
            return [list $attributes $children]
        }
        set name $token
        incr position
        if {$position >= [llength $tokens]} {
            error "Liberty: the file ends after $name, so a group is not closed"
        }
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value {}
            while {[lindex $tokens $position] ne ";"} {
                if {$position >= [llength $tokens]} {
                    error "Liberty attribute $name has no ';'"
                }
                lappend value [string trim [lindex $tokens $position] \"]
                incr position
            }
            incr position
            lappend attributes $name [join $value " "]
        } elseif {$next eq "("} {
            incr position
            set args {}
            while {[lindex $tokens $position] ne ")"} {
                if {$position >= [llength $tokens]} {
                    error "Liberty group $name has no ')'"
                }
                set token [lindex $tokens $position]
                if {$token ne ","} {
                    lappend args [string trim $token \"]
                }
                incr position
            }
            incr position
            set after [lindex $tokens $position]
            if {$after eq "\{"} {
                incr position
                lassign [parse_group tokens position 1] inner_attributes inner_children
                lappend children [list $name $args $inner_attributes $inner_children]
            } elseif {$after eq ";"} {
                incr position
                lappend attributes $name $args
            } else {
                error "Liberty: '$after' after $name ($args)"
            }
        } else {
            error "Liberty: '$next' after $name"
        }
    }
    if {$nested} {
        error "Liberty: a group is not closed at the end of the file"
    }
    return [list $attributes $children]
}

proc verilog::read_liberty {path} {
    set tokens [tokens [char::read_file $path "Liberty file"]]
    set position 0
    lassign [parse_group tokens position] attributes children
    if {[llength $children] != 1 || [lindex $children 0 0] ne "library"} {
        error "$path holds no library group"
    }
    return [lindex $children 0]
}

proc verilog::children {group kind} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $kind} {
            lappend found $child
        }
    }
    return $found
}

# the subgroup of a kind with a name, or nothing
proc verilog::child {group kind name} {
    foreach candidate [children $group $kind] {
        if {[lindex $candidate 1] eq $name} {
            return $candidate
        }
    }
    return ""
}

proc verilog::attribute {group name {default ""}} {
    set attributes [lindex $group 2]
    if {[dict exists $attributes $name]} {
        return [dict get $attributes $name]
    }
    return $default
}

# one table entry by index values
proc verilog::entry {table slew load} {
    set index_1 [split [string map {" " ""} [join [attribute $table index_1] ,]] ,]
    set index_2 [split [string map {" " ""} [join [attribute $table index_2] ,]] ,]
    set i [lsearch -real $index_1 $slew]
    set j [lsearch -real $index_2 $load]
    if {$i < 0 || $j < 0} {
        error "table [lindex $table 0] has no entry at $slew ns and $load pF"
    }
    set rows [attribute $table values]
    set row [split [string map {" " ""} [lindex $rows $i]] ,]
    set value [lindex $row $j]
    if {![string is double -strict $value]} {
        error "table [lindex $table 0] holds '$value'"
    }
    return $value
}

# a constraint table between its points, by both indices
proc verilog::interpolate {table first second} {
    set index_1 [split [string map {" " ""} [join [attribute $table index_1] ,]] ,]
    set index_2 [split [string map {" " ""} [join [attribute $table index_2] ,]] ,]
    set rows {}
    foreach row [attribute $table values] {
        set values [split [string map {" " ""} $row] ,]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "table [lindex $table 0] holds '$value'"
            }
        }
        lappend rows $values
    }
    lassign [bracket $index_1 $first] i u
    lassign [bracket $index_2 $second] j v
    set a [lindex $rows $i $j]
    set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]
    set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    if {$a eq "" || $b eq "" || $c eq "" || $d eq ""} {
        error "table [lindex $table 0] is smaller than its index"
    }
    return [expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}]
}

# the index interval that holds a value, and the value's place in it
proc verilog::bracket {index value} {
    if {[llength $index] < 2} {
        error "an index of [llength $index] points cannot be interpolated"
    }
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        set low [lindex $index $i]
        set high [lindex $index [expr {$i + 1}]]
        if {$value >= $low && $value <= $high} {
            return [list $i [expr {($value - $low) / ($high - $low)}]]
        }
    }
    error "$value lies outside the index $index"
}

proc verilog::pin_group {cell cellname name path} {
    set pin [child $cell pin $name]
    if {$pin eq ""} {
        error "verilog: $cellname has no pin $name in $path"
    }
    return $pin
}

# Liberty function to a fully bracketed Verilog expression
proc verilog::expression {function} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^+()01]} $function]
    if {[join $tokens ""] ne [string map {" " ""} $function]} {
        error "function $function: cannot read it"
    }
    set position 0
    set result [parse_level $tokens position 0]
    if {$position != [llength $tokens]} {
        error "function $function: '[lindex $tokens $position]' is left over"
    }
    if {[string index $result 0] eq "(" && [string index $result end] eq ")"} {
        set result [string range $result 1 end-1]
    }
    return $result
}

# Liberty's precedence, loosest first: OR, AND, XOR
variable verilog::levels {{{| +} |} {& &} {^ ^}}

proc verilog::parse_level {tokens positionName level} {
    variable levels
    upvar $positionName position
    if {$level >= [llength $levels]} {
        return [parse_unary $tokens position]
    }
    lassign [lindex $levels $level] operators symbol
    set left [parse_level $tokens position [expr {$level + 1}]]
    while {[lindex $tokens $position] in $operators} {
        incr position
        set left "($left $symbol [parse_level $tokens position [expr {$level + 1}]])"
    }
    return $left
}

proc verilog::parse_unary {tokens positionName} {
    upvar $positionName position
    set token [lindex $tokens $position]
    incr position
    switch -regexp -- $token {
        {^!$} {
            set operand [parse_unary $tokens position]
            if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$|^\(.*\)$} $operand]} {
                return "!$operand"
            }
            return "!($operand)"
        }
        {^\($} {
            set inner [parse_level $tokens position 0]
            if {[lindex $tokens $position] ne ")"} {
                error "missing ')'"
            }
            incr position
            return $inner
        }
        {^[01]$} { return "1'b$token" }
        {^[A-Za-z_]} { return $token }
        default { error "unexpected '$token'" }
    }
}

proc verilog::write {cellname} {
    variable slew
    variable load
    set cell [char::cell [char::read_cells] $cellname]
    set name [dict get [char::corner tt] library]
    set path [file join $char::root build liberty $name.lib]
    set library [read_liberty $path]
    set found [child $library cell $cellname]
    if {$found eq ""} {
        error "verilog: $path has no cell $cellname"
    }

    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set lines [list "// generated by char/verilog.tcl from cells.tcl and $name.lib" \
        "`timescale 1ns/1ps" "`celldefine" "module $cellname ([join [concat $inputs $outputs] {, }]);" "" \
        "\tinput [join $inputs {, }];" "\toutput [join $outputs {, }];" ""]
    foreach output $outputs {
        lappend lines "\tassign $output = [expression [dict get $cell function $output]];"
    }
    lappend lines "" "\tspecify"
    foreach output $outputs {
        set pin [pin_group $found $cellname $output $path]
        foreach timing [children $pin timing] {
            set related [attribute $timing related_pin]
            set when [attribute $timing when]
            set delays {}
            foreach edge {rise fall} {
                set tables [children $timing cell_$edge]
                if {$edge eq "fall" && [llength $tables] == 0 && [attribute $timing timing_type] eq "combinational_rise"} {
                    lappend delays [lindex $delays 0]
                    continue
                }
                if {[llength $tables] != 1} {
                    error "verilog: $cellname $related to $output has [llength $tables] cell_$edge tables"
                }
                lappend delays [format %.3f [entry [lindex $tables 0] $slew $load]]
            }
            set path_text "($related => $output) = ([join $delays {, }]);"
            if {$when ne ""} {
                lappend lines "\t\tif ([expression $when]) $path_text"
            } else {
                lappend lines "\t\t$path_text"
            }
        }
    }
    foreach input $inputs {
        set pin [pin_group $found $cellname $input $path]
        foreach timing [children $pin timing] {
            set type [attribute $timing timing_type]
            if {$type ne "setup_falling"} {
                error "verilog: $cellname $input has a $type check, which this writer does not know"
            }
            set tables [children $timing fall_constraint]
            if {[llength $tables] != 1 || [llength [children $timing rise_constraint]] != 0} {
                error "verilog: $cellname $input setup_falling holds no single fall_constraint"
            }
            set value [interpolate [lindex $tables 0] $slew $slew]
            lappend lines "\t\t\$setup(negedge $input, negedge [attribute $timing related_pin], [format %.3f $value]);"
        }
    }
    lappend lines "\tendspecify" "" "endmodule" "`endcelldefine"

    set out [file join $char::root build verilog $cellname.v]
    char::write_file $out [join $lines \n]\n
    puts "verilog: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: verilog.tcl CELL..."
        exit 1
    }
    foreach cellname $argv {
        if {[catch {verilog::write $cellname} message]} {
            puts stderr $message
            exit 1
        }
    }
}
