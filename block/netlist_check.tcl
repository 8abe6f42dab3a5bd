# NETLIST_SOURCE=SOURCE.v NETLIST_FINAL=FINAL.odb|FINAL.v openroad -exit -no_init block/netlist_check.tcl
# Exits 1 when a structural adder of SOURCE.v, or a net that joins it to the
# rest of the block, differs in FINAL.

source [file join [file dirname [file normalize [info script]]] structure.tcl]

namespace eval netcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
}

# OpenROAD keeps the escapes of Yosys's generate names (flop\[3\].ff)
proc netcheck::plain {name} {
    return [string map {\\[ [ \\] ]} $name]
}

proc netcheck::bit_label {name entry index} {
    set bits [dict get $entry bits]
    if {[llength $bits] == 1 && ![dict exists $entry offset]} {
        return $name
    }
    set offset [expr {[dict exists $entry offset] ? [dict get $entry offset] : 0}]
    if {[dict exists $entry upto] && [dict get $entry upto]} {
        return "$name\[[expr {$offset + [llength $bits] - 1 - $index}]\]"
    }
    return "$name\[[expr {$offset + $index}]\]"
}

# every pin of the flattened source on each bit, as cell/pin or port:name
proc netcheck::source_pins {flat} {
    set pins [dict create]
    dict for {name cell} [dict get $flat cells] {
        dict for {pin bits} [dict get $cell connections] {
            foreach bit $bits {
                if {[string is integer -strict $bit]} {
                    dict lappend pins $bit $name/$pin
                }
            }
        }
    }
    dict for {name port} [dict get $flat ports] {
        set index 0
        foreach bit [dict get $port bits] {
            if {[string is integer -strict $bit]} {
                dict lappend pins $bit port:[bit_label $name $port $index]
            }
            incr index
        }
    }
    return $pins
}

# a bit is named after the adder where it can be (u_famir.c4), else by the
# shortest visible name that holds it (a_famir[4])
proc netcheck::bit_names {flat path} {
    set candidates [dict create]
    dict for {name entry} [dict get $flat netnames] {
        if {[dict get $entry hide_name]} continue
        set rank [expr {[string first $path. $name] == 0 ? 0 : 1}]
        set index 0
        foreach bit [dict get $entry bits] {
            if {[string is integer -strict $bit]} {
                dict lappend candidates $bit [list $rank [string length $name] [bit_label $name $entry $index]]
            }
            incr index
        }
    }
    set names [dict create]
    dict for {bit list} $candidates {
        dict set names $bit [lindex [lsort -index 2 [lsort -integer -index 1 [lsort -integer -index 0 $list]]] 0 2]
    }
    return $names
}

proc netcheck::bit_name {names bit} {
    if {[dict exists $names $bit]} {
        return [dict get $names $bit]
    }
    return "bit $bit"
}

# the final design from a database, or from a netlist through OpenROAD's own
# reader with the kit's and the library's LEF
proc netcheck::load_final {path top libraries} {
    variable root
    variable platform
    if {![file exists $path]} {
        error "netlist: $path is missing"
    }
    foreach library $libraries {
        read_liberty $library
    }
    if {[file extension $path] eq ".odb"} {
        if {[catch {read_db $path} message]} {
            error "netlist: OpenROAD cannot read $path: $message"
        }
    } else {
        set lefs [list [file join $platform lef sg13g2_tech.lef] [file join $platform lef sg13g2_stdcell.lef]]
        lappend lefs {*}[lsort [glob -nocomplain [file join $root build lef *.lef]]]
        foreach lef $lefs {
            if {![file exists $lef]} {
                error "netlist: $lef is missing"
            }
            read_lef $lef
        }
        if {[catch {read_verilog $path; link_design $top} message]} {
            error "netlist: OpenROAD cannot read $path: $message"
        }
    }
    set block [ord::get_db_block]
    if {$block eq "NULL" || [$block getName] ne $top} {
        error "netlist: $path holds no design $top"
    }

    set cells [dict create]
    set net_pins [dict create]
    set buffers [dict create]
    foreach inst [$block getInsts] {
        set name [plain [$inst getName]]
        set master [[$inst getMaster] getName]
        set nets [dict create]
        set input ""
        set output ""
        foreach iterm [$inst getITerms] {
            set net [$iterm getNet]
            if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} continue
            set pin [[$iterm getMTerm] getName]
            dict set nets $pin [$net getName]
            dict lappend net_pins [$net getName] $name/$pin
            if {[$iterm isInputSignal]} {
                set input $pin
            } elseif {[$iterm isOutputSignal]} {
                set output $pin
            }
        }
        dict set cells $name [list $master $nets]
        set liberty_cell [sta::find_liberty_cell $master]
        if {$liberty_cell ne "NULL" && $liberty_cell ne "" && [$liberty_cell is_buffer] && $output ne ""} {
            dict set buffers $name [list $input $output]
        }
    }
    foreach bterm [$block getBTerms] {
        set net [$bterm getNet]
        if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} continue
        dict lappend net_pins [$net getName] port:[plain [$bterm getName]]
    }
    return [list $cells $net_pins $buffers]
}

# the pins that a net reaches through buffers that the flow inserted, on
# either side, and the number of such buffers
proc netcheck::reach {net cells net_pins inserted} {
    set pins {}
    set followed {}
    set queue [list $net]
    set seen {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        if {$net in $seen} continue
        lappend seen $net
        foreach pin [dict get $net_pins $net] {
            lassign [split $pin /] name pin_name
            if {[dict exists $inserted $name] && $pin_name in [dict get $inserted $name]} {
                if {$name ni $followed} {
                    lappend followed $name
                }
                dict for {other other_net} [lindex [dict get $cells $name] 1] {
                    if {$other ne $pin_name && $other in [dict get $inserted $name]} {
                        lappend queue $other_net
                    }
                }
                continue
            }
            lappend pins $pin
        }
    }
    return [list [lsort $pins] [llength $followed]]
}

# one structural adder: its leaf cells, then every bit that they touch. An
# inner net must join exactly the pins that the source joins. A net to the
# rest of the block may pass buffers that the flow inserted, as placement
# does on a weak sum output, and is compared at the pins beyond them.
proc netcheck::compare {type path flat source_pins cells net_pins inserted} {
    set faults {}
    set leaves {}
    set touched [dict create]
    dict for {name cell} [dict get $flat cells] {
        if {[string first $path. $name] != 0} continue
        lappend leaves $name
        set cell_type [dict get $cell type]
        if {![dict exists $cells $name]} {
            lappend faults "$type $name: $cell_type is missing from the final netlist"
            continue
        }
        lassign [dict get $cells $name] final_type final_nets
        if {$final_type ne $cell_type} {
            lappend faults "$type $name: cell $final_type where the source has $cell_type"
        }
        dict for {pin bits} [dict get $cell connections] {
            if {[llength $bits] == 0} {
                if {[dict exists $final_nets $pin]} {
                    lappend faults "$type $name: pin $pin is open in the source and joined in the final netlist"
                }
                continue
            }
            if {[llength $bits] != 1 || ![string is integer -strict [lindex $bits 0]]} {
                lappend faults "$type $name: pin $pin takes [join $bits {, }], which is not one net"
                continue
            }
            if {![dict exists $final_nets $pin]} {
                lappend faults "$type $name: pin $pin is open in the final netlist"
            }
            dict lappend touched [lindex $bits 0] $name/$pin
        }
    }

    dict for {name cell} $cells {
        if {[string first $path. $name] == 0 && $name ni $leaves} {
            lappend faults "$type $name: [lindex $cell 0] is not in the source"
        }
    }

    set names [bit_names $flat $path]
    set inner 0
    set boundary 0
    set buffered 0
    dict for {bit pins} $touched {
        set net [bit_name $names $bit]
        set written [lsort [dict get $source_pins $bit]]
        set found {}
        foreach pin $pins {
            lassign [split $pin /] name pin_name
            if {![dict exists $cells $name]} continue
            set final_nets [lindex [dict get $cells $name] 1]
            if {[dict exists $final_nets $pin_name]} {
                lappend found [dict get $final_nets $pin_name]
            }
        }
        set found [lsort -unique $found]
        if {[llength $found] > 1} {
            lappend faults "$type net $net: its pins [join [lsort $pins] {, }] are split over [join $found {, }]"
            continue
        }
        if {[llength $found] == 0} continue
        if {[llength [lsearch -all -not -glob $written $path.*]] == 0} {
            incr inner
            set final_pins [lsort [dict get $net_pins [lindex $found 0]]]
        } else {
            incr boundary
            lassign [reach [lindex $found 0] $cells $net_pins $inserted] final_pins followed
            incr buffered [expr {$followed > 0}]
        }
        if {$final_pins ne $written} {
            lappend faults "$type net $net: connects [join $final_pins {, }] where the source has [join $written {, }]"
        }
    }
    return [list $faults [llength $leaves] $inner $boundary $buffered]
}

proc netcheck::run {source final_path} {
    variable root
    variable platform
    set libraries [list [file join $platform lib sg13g2_stdcell_typ_1p20V_25C.lib] \
        [file join $root build liberty apsis_carry_typ_1p20V_25C.lib]]
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] netlist_check.[pid]]
    try {
        set description [structure::describe $source $libraries $scratch]
    } finally {
        file delete -force $scratch
    }
    set found_adders [structure::adders $description]
    set flat [dict get $description flat]
    lassign [load_final $final_path [dict get $description top] $libraries] cells net_pins buffers
    set source_pins [source_pins $flat]

    # buffers that are not in the source
    set inserted [dict create]
    dict for {name pins} $buffers {
        if {![dict exists $flat cells $name]} {
            dict set inserted $name $pins
        }
    }

    set faults {}
    foreach adder $found_adders {
        lassign $adder type path structural
        if {!$structural} {
            puts "netlist: $type ($path) is RTL and not compared"
            continue
        }
        lassign [compare $type $path $flat $source_pins $cells $net_pins $inserted] found count inner boundary buffered
        lappend faults {*}$found
        if {[llength $found] == 0} {
            puts "netlist: $type ($path) has its $count cells, $inner inner nets and $boundary boundary nets as written ($buffered through inserted buffers)"
        }
    }
    return $faults
}

foreach name {NETLIST_SOURCE NETLIST_FINAL} {
    if {![info exists ::env($name)]} {
        puts stderr "netlist: set NETLIST_SOURCE and NETLIST_FINAL"
        exit 2
    }
}
if {[catch {netcheck::run $::env(NETLIST_SOURCE) $::env(NETLIST_FINAL)} faults]} {
    puts stderr $faults
    exit 1
}
foreach fault $faults {
    puts stderr "netlist: $fault"
}
exit [expr {[llength $faults] > 0}]
