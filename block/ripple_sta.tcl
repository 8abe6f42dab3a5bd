# RIPPLE_DIR=DIR openroad -exit -no_init block/ripple_sta.tcl, written for and
# run by block/ripple.tcl, which leaves DIR/request.tcl
# Writes DIR/sta.txt and one deck per adder and edge.

source [file join $::env(RIPPLE_DIR) request.tcl]

set results [file join $root build block results ihp-sg13g2 apsis_adders base]
foreach file [list $results/6_final.odb $results/6_final.sdc $results/6_final.spef {*}$libraries $subckt_lines] {
    if {![file exists $file]} {
        error "ripple: $file is missing"
    }
}
foreach library $libraries {
    read_liberty $library
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# the pattern at every adder's input registers; A0 alone is left free
dict for {adder path} $adders {
    set registers [dict get $path registers]
    dict for {bit value} $pattern {
        set pin [get_pins -quiet "$registers.flop\\\[$bit\\\].ff/Q"]
        if {$pin eq ""} {
            error "ripple: $adder has no register $registers.flop\[$bit\].ff in the block"
        }
        set_case_analysis $value $pin
    }
}

# edge, slew and load at every pin of a path, from the columns of its report
proc path_pins {through} {
    sta::redirect_string_begin
    report_checks {*}$through -fields {input_pins slew cap} -format full -digits 6
    set text [sta::redirect_string_end]
    set pins [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^\(\S+\)$} [lindex $words end]] || [lindex $words end-2] ni {^ v}} continue
        set numbers [lrange $words 0 end-3]
        if {[llength $numbers] ni {3 4}} continue
        foreach value $numbers {
            if {![string is double -strict $value]} {
                error "ripple: cannot read the report line '$line'"
            }
        }
        set load [expr {[llength $numbers] == 4 ? [lindex $numbers 0] : ""}]
        dict set pins [lindex $words end-1] [list [expr {[lindex $words end-2] eq "^" ? "rise" : "fall"}] \
            [lindex $numbers end-2] $load]
    }
    return $pins
}

set out [open [file join $::env(RIPPLE_DIR) sta.txt] w]
dict for {adder path} $adders {
    set start [dict get $path start]
    set end [dict get $path end]
    foreach {edge start_edge} {forward rise back fall} {
        set through [list -${start_edge}_through $start]
        foreach pin [dict get $path via] {
            lappend through -through $pin
        }
        lappend through -${start_edge}_through $end
        set ends [find_timing_paths {*}$through]
        if {[llength $ends] == 0} {
            error "ripple: STA finds no path of $adder from $start through [join [concat [dict get $path via] $end] {, }] on the $edge edge, so the pattern leaves it still"
        }

        # arrival at every pin of the path from the start pin on
        set arrivals {}
        set on_path 0
        foreach point [get_property [lindex $ends 0] points] {
            set name [get_full_name [get_property $point pin]]
            if {$name eq $start} {
                set on_path 1
            }
            if {$on_path} {
                lappend arrivals $name [get_property $point arrival]
            }
            if {$name eq $end} break
        }
        if {[lindex $arrivals end-1] ne $end} {
            error "ripple: the path of $adder on the $edge edge ends at [lindex $arrivals end-1], not at $end"
        }
        puts $out [list path $adder $edge [expr {[lindex $arrivals end] - [lindex $arrivals 1]}] \
            [get_property [get_pins $start] slew_max_$start_edge]]

        # each cell's own stage, with the edges, slews and load of the report
        set pins [path_pins $through]
        foreach {input input_time output output_time} $arrivals {
            lassign [split $input /] instance input_pin
            if {[lindex [split $output /] 0] ne $instance} {
                error "ripple: the path of $adder on the $edge edge goes from $input to $output, which is no cell"
            }
            foreach pin [list $input $output] {
                if {![dict exists $pins $pin]} {
                    error "ripple: the report of $adder on the $edge edge has no line for $pin"
                }
            }
            lassign [dict get $pins $input] input_edge input_slew
            lassign [dict get $pins $output] output_edge output_slew load
            if {$load eq ""} {
                error "ripple: the report of $adder on the $edge edge gives no load at $output"
            }
            puts $out [list stage $adder $edge $instance [get_property [get_cells $instance] ref_name] $input_pin \
                [lindex [split $output /] 1] [expr {$output_time - $input_time}] \
                $input_edge $output_edge $input_slew $output_slew $load]
        }

        write_path_spice -path_args $through -spice_file [file join $::env(RIPPLE_DIR) ${adder}_$edge] \
            -lib_subckt_file $subckt_lines -model_file [file join $::env(RIPPLE_DIR) models.sp] \
            -power VDD -ground VSS -simulator ngspice

        # the value under the pattern of every input that the deck holds at a
        # constant (X where it follows A0, as in the stages that block/ripple.tcl cuts)
        set deck [file join $::env(RIPPLE_DIR) ${adder}_${edge}_1.sp]
        if {![file exists $deck]} {
            error "ripple: write_path_spice wrote no deck for $adder on the $edge edge"
        }
        set channel [open $deck]
        set text [read $channel]
        close $channel
        foreach {line node} [regexp -all -inline -line {^v\d+ (\S+) 0 [-0-9.e+]+$} $text] {
            if {[regexp {/(VDD|VSS)$} $node]} continue
            set pin [get_pins -quiet $node]
            if {$pin eq ""} {
                error "ripple: the deck of $adder on the $edge edge holds $node, which is no pin of the block"
            }
            puts $out [list side $adder $edge $node [sta::pin_sim_logic_value $pin]]
        }
    }
}
close $out
