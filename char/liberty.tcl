#!/usr/bin/env tclsh
# usage: tclsh char/liberty.tcl CORNER CELL...

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

namespace eval liberty {}

proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::row {values} {
    set text {}
    foreach value $values {
        lappend text [number $value]
    }
    return "\"[join $text {, }]\""
}

# template names follow the grid, for example TIMING_DELAY_5x7
proc liberty::template {kind} {
    return ${kind}_[llength $char::slews]x[llength $char::loads]
}

proc liberty::table {indent name template rows {index_1 {}} {index_2 {}}} {
    if {$index_1 eq ""} {
        set index_1 $char::slews
        set index_2 $char::loads
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" \
        "$pad  index_1 ([row $index_1]);" \
        "$pad  index_2 ([row $index_2]);" \
        "$pad  values ( \\"]
    set count [llength $rows]
    set n 0
    foreach values $rows {
        incr n
        lappend lines "$pad    [row $values][expr {$n < $count ? ", \\" : " \\"}]"
    }
    lappend lines "$pad  );" "$pad\}"
    return $lines
}

proc liberty::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc liberty::min {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc liberty::max {values} {
    return [tcl::mathfunc::max {*}$values]
}

# area from the LEF SIZE statement
proc liberty::area {cellname} {
    set path [file join $char::root build lef $cellname.lef]
    set text [char::read_file $path "liberty: LEF"]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "liberty: $path has no readable SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}

# the drives of one topology share a footprint, so that a resizer keeps the
# topology and changes only the drive
proc liberty::footprint {cellname} {
    if {![regexp {^(.+)_[0-9]+$} $cellname -> topology]} {
        error "liberty: $cellname ends in no drive, so it has no footprint"
    }
    return $topology
}

proc liberty::footprints {cells} {
    set footprints [dict create]
    set first [dict create]
    dict for {cellname cell} $cells {
        set topology [footprint $cellname]
        if {[dict exists $first $topology]} {
            set other [dict get $first $topology]
            foreach key {inputs outputs function} {
                if {[dict get $cells $other $key] ne [dict get $cell $key]} {
                    error "liberty: $cellname and $other share the footprint $topology but differ in $key"
                }
            }
        } else {
            dict set first $topology $cellname
        }
        dict set footprints $cellname $topology
    }
    return $footprints
}

# a result must hold the template's grid and full tables
proc liberty::check_grid {result path} {
    foreach {key index} [list slews $char::slews loads $char::loads] {
        if {[llength [dict get $result $key]] != [llength $index]} {
            error "liberty: $path has [llength [dict get $result $key]] $key, the template has [llength $index]"
        }
        foreach a [dict get $result $key] b $index {
            if {abs($a - $b) > 1e-9} {
                error "liberty: $path has $key [dict get $result $key], the template has $index"
            }
        }
    }
    if {[dict exists $result tables]} {
        dict for {name rows} [dict get $result tables] {
            if {[llength $rows] != [llength $char::slews]} {
                error "liberty: $path table $name has [llength $rows] rows"
            }
            foreach values $rows {
                if {[llength $values] != [llength $char::loads]} {
                    error "liberty: $path table $name has a row of [llength $values] values"
                }
                foreach value $values {
                    if {![string is double -strict $value]} {
                        error "liberty: $path table $name holds '$value'"
                    }
                }
            }
        }
    }
}

proc liberty::constraint_template {} {
    set size [llength $char::constraint_slews]
    return CONSTRAINT_${size}x$size
}

# a constraint result must hold the constraint grid
proc liberty::check_constraint {result path} {
    set size [llength $char::constraint_slews]
    if {![dict exists $result constraint_slews] || [dict get $result constraint_slews] ne $char::constraint_slews} {
        error "liberty: $path is not on the constraint grid $char::constraint_slews"
    }
    set rows [dict get $result values]
    if {[llength $rows] != $size} {
        error "liberty: $path has [llength $rows] rows of constraints"
    }
    foreach values $rows {
        if {[llength $values] != $size} {
            error "liberty: $path has a row of [llength $values] constraints"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "liberty: $path holds '$value'"
            }
        }
    }
}

proc liberty::load_result {corner cellname group} {
    set path [char::result_path $corner $cellname $group]
    set result [char::read_result $path]
    foreach key {slews loads cell corner group} {
        if {![dict exists $result $key]} {
            error "liberty: $path has no $key"
        }
    }
    if {[dict get $result cell] ne $cellname || [dict get $result corner] ne $corner || [dict get $result group] ne $group} {
        error "liberty: $path holds [dict get $result cell] [dict get $result corner] [dict get $result group]"
    }
    check_grid $result $path
    if {[dict exists $result constraint]} {
        check_constraint $result $path
    }
    return $result
}

proc liberty::cell_lines {corner cellname cell footprint} {
    set pins [load_result $corner $cellname pins]
    set lines [list "  cell ($cellname) \{" "    area : [area $cellname];" \
        "    cell_footprint : \"$footprint\";"]

    set values {}
    foreach pair [dict get $pins leakage] {
        lappend values [lindex $pair 1]
    }
    lappend lines "    cell_leakage_power : [number [mean $values]];"
    foreach pair [dict get $pins leakage] {
        lassign $pair state value
        set terms {}
        dict for {pin level} $state {
            lappend terms [expr {$level ? $pin : "!$pin"}]
        }
        lappend lines "    leakage_power () \{" "      value : [number $value];" \
            "      when : \"[join $terms &]\";" "    \}"
    }

    foreach pin [dict get $cell inputs] {
        set rise [dict get $pins capacitance $pin rise]
        set fall [dict get $pins capacitance $pin fall]
        lappend lines "    pin ($pin) \{" "      direction : \"input\";" "      max_transition : [number [lindex $char::slews end]];" \
            "      capacitance : [number [mean [concat $rise $fall]]];" \
            "      rise_capacitance : [number [mean $rise]];" \
            "      rise_capacitance_range ([number [min $rise]], [number [max $rise]]);" \
            "      fall_capacitance : [number [mean $fall]];" \
            "      fall_capacitance_range ([number [min $fall]], [number [max $fall]]);"
        if {[dict exists $cell constraints]} {
            dict for {name constraint} [dict get $cell constraints] {
                if {[dict get $constraint pin] ne $pin} continue
                set result [load_result $corner $cellname $name]
                lappend lines "      timing () \{" "        related_pin : \"[dict get $constraint related]\";" \
                    "        timing_type : [dict get $constraint type];"
                foreach edge [dict get $constraint edges] {
                    lappend lines {*}[table 8 ${edge}_constraint [constraint_template] [dict get $result values] \
                        $char::constraint_slews $char::constraint_slews]
                }
                lappend lines "      \}"
            }
        }
        lappend lines "    \}"
    }

    foreach output [dict get $cell outputs] {
        lappend lines "    pin ($output) \{" "      direction : \"output\";" \
            "      function : \"[dict get $cell function $output]\";" \
            "      min_capacitance : [number [lindex $char::loads 0]];" \
            "      max_capacitance : [number [lindex $char::loads end]];"
        set power {}
        dict for {name group} [dict get $cell groups] {
            if {[dict get $group output] ne $output} continue
            set result [load_result $corner $cellname $name]
            set tables [dict get $result tables]
            set when [expr {[dict exists $group when] ? [dict get $group when] : ""}]
            lappend lines "      timing () \{" "        related_pin : \"[dict get $group pin]\";" \
                "        timing_sense : [dict get $group sense];"
            if {[dict exists $cell precharge]} {
                set type [expr {[char::edges $group] eq "rise" ? "combinational_rise" : "combinational"}]
            } else {
                set type combinational
            }
            lappend lines "        timing_type : $type;"
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
            }
            foreach edge {rise fall} {
                if {$edge ni [char::edges $group]} continue
                foreach {table key} [list cell_$edge cell_$edge ${edge}_transition ${edge}_transition] {
                    if {![dict exists $tables $key]} {
                        error "liberty: $cellname $corner $name has no $key table"
                    }
                    lappend lines {*}[table 8 $table [template TIMING_DELAY] [dict get $tables $key]]
                }
            }
            lappend lines "      \}"
            lappend power "      internal_power () \{" "        related_pin : \"[dict get $group pin]\";"
            if {$when ne ""} {
                lappend power "        when : \"$when\";"
            }
            foreach edge {rise fall} {
                if {$edge ni [char::edges $group]} continue
                lappend power {*}[table 8 ${edge}_power [template POWER] [dict get $tables ${edge}_power]]
            }
            lappend power "      \}"
        }
        lappend lines {*}$power "    \}"
    }
    lappend lines "  \}"
    return $lines
}

proc liberty::write {corner cellnames} {
    set c [char::corner $corner]
    set name [dict get $c library]
    set cells [char::read_cells]
    set footprints [footprints $cells]
    set lines [list "/* generated by char/liberty.tcl from the ngspice runs of char/characterise.tcl on the extracted netlists */" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.006;" \
        "  default_input_pin_cap : 0.006;" \
        "  default_leakage_power_density : 0;" \
        "  default_max_capacitance : [number [lindex $char::loads end]];" \
        "  default_max_fanout : 8;" \
        "  default_max_transition : [number [lindex $char::slews end]];" \
        "  default_output_pin_cap : 0;" \
        "  in_place_swap_mode : match_footprint;"]
    foreach {key value} {input_threshold_pct_fall 50 input_threshold_pct_rise 50
        output_threshold_pct_fall 50 output_threshold_pct_rise 50
        slew_derate_from_library 1
        slew_lower_threshold_pct_fall 20 slew_lower_threshold_pct_rise 20
        slew_upper_threshold_pct_fall 80 slew_upper_threshold_pct_rise 80} {
        lappend lines "  $key : $value;"
    }
    lappend lines "  nom_process : 1;" "  nom_temperature : [dict get $c temp];" "  nom_voltage : [dict get $c vdd];" \
        "  operating_conditions ($name) \{" "    process : 1;" "    temperature : [dict get $c temp];" \
        "    voltage : [dict get $c vdd];" "  \}" "  default_operating_conditions : $name;" \
        "  lu_table_template ([template TIMING_DELAY]) \{" "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 ([row $char::slews]);" \
        "    index_2 ([row $char::loads]);" "  \}" \
        "  power_lut_template ([template POWER]) \{" "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 ([row $char::slews]);" \
        "    index_2 ([row $char::loads]);" "  \}" \
        "  lu_table_template ([constraint_template]) \{" "    variable_1 : constrained_pin_transition;" \
        "    variable_2 : related_pin_transition;" "    index_1 ([row $char::constraint_slews]);" \
        "    index_2 ([row $char::constraint_slews]);" "  \}"
    foreach cellname $cellnames {
        lappend lines {*}[cell_lines $corner $cellname [char::cell $cells $cellname] [dict get $footprints $cellname]]
    }
    lappend lines "\}"

    set path [file join $char::root build liberty $name.lib]
    char::write_file $path [join $lines \n]\n
    puts "liberty $corner: wrote $path ([llength $cellnames] cells)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: liberty.tcl CORNER CELL..."
        exit 1
    }
    if {[catch {liberty::write [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
