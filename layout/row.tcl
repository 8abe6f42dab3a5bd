# Magic procedures shared by every apsis cell script. Coordinates are given
# in um and must lie on the 5 nm grid (magscale 1 2, one internal unit).

namespace eval row {
    variable spec {}
    variable cell {}
    variable width 0
    variable pins {}
    variable order {}
    variable rules {}
}

proc row::grid {value} {
    set units [expr {round($value * 200.0)}]
    if {abs($units - $value * 200.0) > 1e-6} {
        error "coordinate $value um is off the 5 nm grid"
    }
    return [expr {int($units)}]
}

proc row::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc row::spec {args} {
    variable spec
    if {![dict exists $spec {*}$args]} {
        error "row template has no key '$args'"
    }
    return [dict get $spec {*}$args]
}

proc row::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "kit rule deck has no value '$name'"
    }
    return [dict get $rules $name]
}

proc row::load_rules {path} {
    variable rules
    package require json
    set handle [open $path]
    set deck [json::json2dict [read $handle]]
    close $handle
    if {[dict exists $deck drc_rules]} {
        set deck [dict get $deck drc_rules]
    }
    set rules $deck
}

proc row::load_spec {path} {
    variable spec
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set spec [join [lmap line $lines {
        if {[string match "#*" [string trim $line]]} continue
        set line
    }] \n]
    if {[catch {dict size $spec}]} {
        error "$path is not a Tcl dict"
    }
}

# outline, rails, ties and wells

proc row::begin {name sites} {
    variable cell $name
    variable width
    variable pins {}
    units internal
    snap internal
    load $name -silent
    set pitch [spec site width]
    set width [expr {$sites * $pitch}]
    set height [spec site height]
    property FIXED_BBOX "0 0 [grid $width] [grid $height]"
    property LEFsite [spec site name]
    property LEFclass CORE
    property LEFsymmetry "X Y"
    rails
    ties
    wells
}

proc row::rails {} {
    variable width
    foreach {net key use} {VSS vss_rail ground VDD vdd_rail power} {
        set y0 [spec $key y0]
        set y1 [spec $key y1]
        rect metal1 0 $y0 $width $y1
        pin $net 0 $y0 $width $y1 inout $use
    }
}

proc row::ties {} {
    variable width
    set size [spec sub_tie cont_size]
    set pitch [spec sub_tie cont_pitch]
    set first [spec sub_tie cont_x0]
    foreach {key diff contact} {sub_tie psd psc well_tie nsd nsc} {
        rect $diff 0 [spec $key activ_y0] $width [spec $key activ_y1]
        set yc [spec $key cont_y]
        for {set x $first} {$x + $size <= $width} {set x [expr {$x + $pitch}]} {
            rect $contact $x [expr {$yc - $size / 2.0}] [expr {$x + $size}] [expr {$yc + $size / 2.0}]
        }
    }
}

# Magic grows pSD from the drawn diffusion and stops short of the cell side,
# which breaks pSD.b at every join. The template's pSD is therefore written as
# mask hints, in internal units and as separate arguments.
proc row::wells {} {
    variable width
    set over [spec nwell overhang]
    rect nwell [expr {-$over}] [spec nwell y0] [expr {$width + $over}] [spec nwell y1]
    set hints {}
    foreach key {psd sub_tie} {
        if {$key eq "psd"} {
            set y0 [spec psd y0]
            set y1 [spec psd y1]
            set over [spec psd overhang]
        } else {
            set y0 [spec sub_tie psd_y0]
            set y1 [spec sub_tie psd_y1]
            set over [spec sub_tie psd_overhang]
        }
        lappend hints [grid [expr {-$over}]] [grid $y0] [grid [expr {$width + $over}]] [grid $y1]
    }
    property MASKHINTS_PSD {*}$hints
}

# devices

# NMOS rows hang from n_top, PMOS rows stand on p_bottom
proc row::rows {n_top p_bottom} {
    variable rows [list $n_top $p_bottom]
}

proc row::n_span {width} {
    variable rows
    set top [lindex $rows 0]
    return [list [expr {$top - $width}] $top]
}

proc row::p_span {width} {
    variable rows
    set bottom [lindex $rows 1]
    return [list $bottom [expr {$bottom + $width}]]
}

# contacted gate pitch: gate, contact spacing to gate on both sides, contact
proc row::pitch {} {
    return [expr {[rule Gat_a] + 2 * [rule Cnt_f] + [rule Cnt_a]}]
}

# node to gate beside a split gate whose pad carries a Via1: the landing's
# half width, M1.b and the node strap's half width
proc row::split_pitch {} {
    return [expr {0.105 + [rule M1_b] + [rule Cnt_a] / 2.0}]
}

# diffusion past the centre of its last contact
proc row::edge {} {
    return [expr {[rule Cnt_a] / 2.0 + [rule Cnt_c]}]
}

# gate centres of a column run with shared contacts, from the first at x
proc row::columns {x count} {
    set pitch [pitch]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {round(($x + $i * $pitch) * 200.0) / 200.0}]
    }
    return $centres
}

# ends of a gate at x over NMOS of width wn and PMOS of width wp, with the
# end caps of Gat.c; an end within Gat.d of a tie's diffusion fails
proc row::ends {x wn wp} {
    set cap [rule Gat_c]
    set bottom [expr {[lindex [n_span $wn] 0] - $cap}]
    set top [expr {[lindex [p_span $wp] 1] + $cap}]
    set low [expr {[spec sub_tie activ_y1] + [rule Gat_d]}]
    set high [expr {[spec well_tie activ_y0] - [rule Gat_d]}]
    if {$bottom < $low - 1e-6 || $top > $high + 1e-6} {
        error [format "gate at x %g runs from %g to %g um, past %g to %g um (Gat.d to the ties)" \
            $x $bottom $top $low $high]
    }
    return [list $bottom $top]
}

# a gate across both rows at x
proc row::column {x wn wp} {
    gate $x {*}[ends $x $wn $wp]
}

# a gate cut between the rows: the NMOS half ends at n_end and the PMOS half
# starts at p_start, each end with its pad; the halves must keep Gat.b apart
proc row::cut {x wn wp n_end p_start} {
    lassign [ends $x $wn $wp] bottom top
    if {$p_start - $n_end < [rule Gat_b] - 1e-6} {
        error [format "gate cut at x %g: halves end at %g and %g um, closer than Gat.b (%g um)" \
            $x $n_end $p_start [rule Gat_b]]
    }
    gate $x $bottom $n_end
    gate $x $p_start $top
}

# a gate over the NMOS row alone, from its end cap below the row up to top
proc row::n_half {x wn top} {
    set bottom [expr {[lindex [n_span $wn] 0] - [rule Gat_c]}]
    set low [expr {[spec sub_tie activ_y1] + [rule Gat_d]}]
    if {$bottom < $low - 1e-6} {
        error [format "gate at x %g starts at %g um, below %g um (Gat.d to the tie)" $x $bottom $low]
    }
    gate $x $bottom $top
}

# a gate over the PMOS row alone, from bottom up to its end cap above the
# row, of the given length (by default Gat.a)
proc row::p_half {x wp bottom {length {}}} {
    set top [expr {[lindex [p_span $wp] 1] + [rule Gat_c]}]
    set high [expr {[spec well_tie activ_y0] - [rule Gat_d]}]
    if {$top > $high + 1e-6} {
        error [format "gate at x %g ends at %g um, above %g um (Gat.d to the tie)" $x $top $high]
    }
    if {$length eq ""} {
        set length [rule Gat_a]
    }
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# contact centre to the edge of a gate over a neck: the contact's diffusion
# stops Gat.d short of the poly, which runs on past the neck's side
proc row::neck_reach {} {
    return [expr {[rule Cnt_a] / 2.0 + [rule Cnt_c] + [rule Gat_d]}]
}

# a neck of diffusion narrower than a contact, between the contact regions
# that end at x0 and start at x1
proc row::neck {kind x0 x1 width} {
    if {$width < [rule Act_a] - 1e-6} {
        error [format "neck from x %g to %g is %g um wide, under Act.a" $x0 $x1 $width]
    }
    diffusion $kind $x0 $x1 {*}[${kind}_span $width]
}

# a poly bar between the rows that joins gates or split halves
proc row::bar {x0 x1 y} {
    set half [expr {[rule Gat_a] / 2.0}]
    rect poly $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# diffusion of one row from x0 to x1 under the gates {x width ...}, top
# aligned in the NMOS row and bottom aligned in the PMOS row; where the width
# changes, the wider part reaches Act.c past the edge of its gate
proc row::run {kind x0 x1 gates} {
    set half [expr {[rule Gat_a] / 2.0}]
    set reach [expr {$half + [rule Act_c]}]
    set start $x0
    set previous {}
    foreach {x width} $gates {
        if {$previous ne {}} {
            lassign $previous last narrow
            if {$width != $narrow} {
                if {$narrow > $width} {
                    set step [expr {$last + $reach}]
                    set room [expr {$x - $half - $step}]
                } else {
                    set step [expr {$x - $reach}]
                    set room [expr {$step - $last - $half}]
                }
                if {$room < -1e-6} {
                    error [format "diffusion step between gates at x %g and %g: no room for Act.c (%g um short)" \
                        $last $x [expr {-$room}]]
                }
                diffusion $kind $start $step {*}[${kind}_span $narrow]
                set start $step
            }
        }
        set previous [list $x $width]
    }
    diffusion $kind $start $x1 {*}[${kind}_span [lindex $previous 1]]
}

proc row::diffusion {kind x0 x1 y0 y1} {
    rect [dict get {n ndiff p pdiff} $kind] $x0 $y0 $x1 $y1
}

proc row::gate {x y0 y1} {
    set half [expr {[rule Gat_a] / 2.0}]
    rect poly [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# contact on a gate: the poly pad is centred on (x, y), the metal takes its
# end caps along the given direction
proc row::gate_contact {x y {caps horizontal}} {
    set size [rule Cnt_a]
    set pad [expr {$size / 2.0 + [rule Cnt_d]}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    set half [expr {$size / 2.0}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set cap [rule M1_c1]
    if {$caps eq "horizontal"} {
        rect metal1 [expr {$x - $half - $cap}] [expr {$y - $half}] [expr {$x + $half + $cap}] [expr {$y + $half}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {$y - $half - $cap}] [expr {$x + $half}] [expr {$y + $half + $cap}]
    }
}

# contacts in a column of diffusion between y0 and y1 (the diffusion edges),
# as many as fit, with a Metal1 strap over them from ys0 to ys1 (by default
# Cnt.a plus M1.c1 on each side, or strap on each side of x)
proc row::diff_contacts {kind x y0 y1 {ys0 {}} {ys1 {}} {strap {}}} {
    set size [rule Cnt_a]
    set space [rule Cnt_b]
    set enclosure [rule Cnt_c]
    set bottom [expr {$y0 + $enclosure}]
    set top [expr {$y1 - $enclosure}]
    set count [expr {int(floor(($top - $bottom + $space) / ($size + $space) + 1e-9))}]
    if {$count < 1} {
        error "diffusion at x $x from $y0 to $y1 takes no contact"
    }
    set used [expr {$count * $size + ($count - 1) * $space}]
    set start [expr {$bottom + round(($top - $bottom - $used) / 2.0 * 200.0) / 200.0}]
    set half [expr {$size / 2.0}]
    set contact [dict get {n ndc p pdc} $kind]
    for {set i 0} {$i < $count} {incr i} {
        set cy [expr {$start + $i * ($size + $space)}]
        rect $contact [expr {$x - $half}] $cy [expr {$x + $half}] [expr {$cy + $size}]
    }
    set last [expr {$start + $used}]
    if {$ys0 eq ""} {set ys0 $start}
    if {$ys1 eq ""} {set ys1 $last}
    set ys0 [expr {min($ys0, $start)}]
    set ys1 [expr {max($ys1, $last)}]
    if {$strap eq ""} {
        set strap [expr {$half + [rule M1_c1]}]
    } elseif {$strap < $half + [rule M1_c1] - 1e-6} {
        # a narrow strap encloses the contacts at its ends instead
        set ys0 [expr {min($ys0, $start - [rule M1_c1])}]
        set ys1 [expr {max($ys1, $last + [rule M1_c1])}]
    }
    if {2 * $strap * ($ys1 - $ys0) < [rule M1_d]} {
        set ys1 [expr {max($ys1, $y1 - $enclosure)}]
    }
    if {2 * $strap * ($ys1 - $ys0) < [rule M1_d]} {
        set ys0 [expr {min($ys0, $y0 + $enclosure)}]
    }
    rect metal1 [expr {$x - $strap}] $ys0 [expr {$x + $strap}] $ys1
    return [list $start $last]
}

# wiring

proc row::metal1 {x0 y0 x1 y1} {
    rect metal1 $x0 $y0 $x1 $y1
}

proc row::track {y x0 x1 {width 0.21}} {
    set half [expr {$width / 2.0}]
    rect metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc row::metal2 {x0 y0 x1 y1} {
    rect metal2 $x0 $y0 $x1 $y1
}

# a Metal2 track of the landing's width along x
proc row::track2 {y x0 x1} {
    rect metal2 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
}

# a node shared by both rows at x: contacts in each row, joined by a Metal1
# strap of the contact's width
proc row::node {x wn wp} {
    set half [expr {[rule Cnt_a] / 2.0}]
    lassign [diff_contacts n $x {*}[n_span $wn] {} {} $half] - top
    lassign [diff_contacts p $x {*}[p_span $wp] {} {} $half] bottom
    metal1 [expr {$x - $half}] $top [expr {$x + $half}] $bottom
}

# Via1 with the kit's landings: 0.29 along the given direction, 0.21 across
# on Metal1, 0.20 across on Metal2; the Metal2 landing may take the other
# direction (long2)
proc row::via {x y {long horizontal} {long2 {}}} {
    # Magic cuts one Via1 from a drawn via1 of the cut size plus its 5 nm border
    set half [expr {[rule V1_a] / 2.0 + 0.005}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$long2 eq ""} {
        set long2 $long
    }
    set along 0.145
    foreach {layer direction across} [list metal1 $long 0.105 metal2 $long2 0.1] {
        if {$direction eq "horizontal"} {
            rect $layer [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
        } else {
            rect $layer [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
        }
    }
}

# Metal2 jumper between two vias, vertical or horizontal
proc row::jumper {x0 y0 x1 y1} {
    if {$x0 == $x1} {
        via $x0 $y0 vertical
        via $x1 $y1 vertical
        rect metal2 [expr {$x0 - 0.1}] [expr {min($y0, $y1) - 0.145}] [expr {$x0 + 0.1}] [expr {max($y0, $y1) + 0.145}]
    } elseif {$y0 == $y1} {
        via $x0 $y0 horizontal
        via $x1 $y1 horizontal
        rect metal2 [expr {min($x0, $x1) - 0.145}] [expr {$y0 - 0.1}] [expr {max($x0, $x1) + 0.145}] [expr {$y0 + 0.1}]
    } else {
        error "jumper from $x0 $y0 to $x1 $y1 is neither vertical nor horizontal"
    }
}

# Metal2 from a horizontal Via1 landing at (x, y0) on a track between the
# rows up to a vertical one at (x, y1) in the PMOS row; the two cuts keep
# the Via1 spacing (V1.b)
proc row::crossing {x y0 y1} {
    set pitch [expr {[rule V1_a] + [rule V1_b]}]
    if {$y1 - $y0 < $pitch - 1e-6} {
        error [format "crossing at x %g from y %g to %g um puts its Via1 cuts closer than V1.b (%g um apart at least)" \
            $x $y0 $y1 $pitch]
    }
    via $x $y0 horizontal
    via $x $y1 vertical
    rect metal2 [expr {$x - 0.1}] [expr {$y0 - 0.145}] [expr {$x + 0.1}] [expr {$y1 + 0.145}]
}

# pins

# two Via1 landings side by side along a Metal1 shape
proc row::landings {} {
    return [expr {2 * [rule V1_a] + [rule V1_b] + 2 * [rule V1_c1]}]
}

# an output pin: the drains at x in both rows, joined by a vertical Metal1
# strap of the landing's width, moved by shift, and labelled; it must hold
# two Via1 landings
proc row::output {name x shift wn wp} {
    lassign [diff_contacts n $x {*}[n_span $wn]] bottom
    lassign [diff_contacts p $x {*}[p_span $wp]] - top
    if {$top - $bottom < [landings] - 1e-6} {
        error [format "pin %s from y %g to %g um is shorter than two Via1 landings (%g um)" \
            $name $bottom $top [landings]]
    }
    set x0 [expr {$x + $shift - 0.105}]
    set x1 [expr {$x + $shift + 0.105}]
    metal1 $x0 $bottom $x1 $top
    pin $name $x0 $bottom $x1 $top output
}

# an input pin: a Metal1 track of the Via1 landing's width along y from x0
# to x1, labelled; it must hold two Via1 landings side by side
proc row::input {name y x0 x1} {
    track_pin $name $y $x0 $x1 input
}

# an output pin that is a track between the rows, as input above
proc row::output_track {name y x0 x1} {
    track_pin $name $y $x0 $x1 output
}

proc row::track_pin {name y x0 x1 direction} {
    if {$x1 - $x0 < [landings] - 1e-6} {
        error [format "pin %s from x %g to %g um is shorter than two Via1 landings (%g um)" \
            $name $x0 $x1 [landings]]
    }
    track $y $x0 $x1 0.21
    pin $name $x0 [expr {$y - 0.105}] $x1 [expr {$y + 0.105}] $direction
}

# an input pin standing in a gap between straps: a Metal1 column of the Via1
# landing's width along x from y0 to y1, labelled; it must hold two Via1
# landings one above the other
proc row::riser {name x y0 y1} {
    if {$y1 - $y0 < [landings] - 1e-6} {
        error [format "pin %s from y %g to %g um is shorter than two Via1 landings (%g um)" \
            $name $y0 $y1 [landings]]
    }
    set x0 [expr {$x - 0.105}]
    set x1 [expr {$x + 0.105}]
    metal1 $x0 $y0 $x1 $y1
    pin $name $x0 $y0 $x1 $y1
}

proc row::pin {name x0 y0 x1 y1 {direction input} {use signal}} {
    variable pins
    variable order
    set index [lsearch -exact $order $name]
    if {$index < 0} {
        error "pin $name is not a port of the schematic ($order)"
    }
    if {$name in $pins} {
        error "pin $name is labelled twice"
    }
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c metal1
    port make [expr {$index + 1}]
    port class [dict get {input input output output inout bidirectional} $direction]
    port use $use
    lappend pins $name
}

proc row::labelled {} {
    variable pins
    return $pins
}
