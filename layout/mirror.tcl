# mirror core of Digital Integrated Circuits, Section 7.3.2 (Fig. 7.7), drawn
# by apsis_famir_1, apsis_faeven_1 and apsis_faodd_1
#
# NMOS row from x0 (the PMOS row mirrors it on VDD):
#   n2 |A| VSS |B| n2 |CI| CON |B| n1 |A| VSS          carry gate c1..c5
#      |A| m1 |B| VSS |CI| m1 |CON| SN |CI| m2 |A| m3 |B| VSS   sum gate c6..c12
#      |g13| out                                         inverter
# The gates take their inputs from tracks between the rows: T2 A, T3 B, T4
# CI, T1 CON at c9. CON (node 3) and SN (node 9) reach T1 from the NMOS row
# and cross to the PMOS row on Metal2, as do the n2 and m1 pairs that a
# supply node splits. The cell script draws T1 to T4, the pins and whatever
# stands left of x0.

namespace eval mirror {
    variable n_top 1.00
    variable p_bottom 2.61
    variable t1 1.22
    variable t2 1.61
    variable t3 2.00
    variable t4 2.39
    variable n_via 0.70
    variable p_via 2.95
}

proc mirror::rows {} {
    variable n_top
    variable p_bottom
    row::rows $n_top $p_bottom
}

# an inverter on its own strip from left: output drain at the left end,
# gate at g, supply node at the right end; returns {g out supply end}
proc mirror::inverter {left wn wp} {
    set g [expr {$left + 0.455}]
    set out [expr {$g - 0.305}]
    set supply [expr {$g + [row::pitch] / 2.0}]
    set end [expr {$g + 0.405}]
    lassign [row::n_span $wn] y0 y1
    row::diffusion n $left $end $y0 $y1
    lassign [row::p_span $wp] y0 y1
    row::diffusion p $left $end $y0 $y1
    row::column $g $wn $wp
    supply $supply $wn $wp
    return [list $g $out $supply $end]
}

proc mirror::supply {x wn wp} {
    row::diff_contacts n $x {*}[row::n_span $wn] 0 {}
    row::diff_contacts p $x {*}[row::p_span $wp] {} 3.78
}

# the core from x0 with widths {carry_n carry_p sum_n sum_p last_n last_p},
# the last pair for g13; returns a dict of its columns: c (c1..c12), node
# (node 0 at the left end, node i after c_i), g13, out (g13's drain) and end
proc mirror::core {x0 widths} {
    variable t1
    variable t2
    variable t3
    variable t4
    variable n_via
    variable p_via
    lassign $widths carry_n carry_p sum_n sum_p last_n last_p
    set half_pitch [expr {[row::pitch] / 2.0}]

    set columns [row::columns [expr {$x0 + 0.405}] 13]
    set g13 [lindex $columns 12]
    set end [expr {$g13 + 0.455}]
    set wn {}
    set wp {}
    foreach x $columns i {1 2 3 4 5 6 7 8 9 10 11 12 13} {
        if {$i <= 5} {
            lappend wn $carry_n
            lappend wp $carry_p
        } elseif {$i <= 12} {
            lappend wn $sum_n
            lappend wp $sum_p
        } else {
            lappend wn $last_n
            lappend wp $last_p
        }
    }
    set node [list [expr {$x0 + 0.15}]]
    for {set i 0} {$i < 12} {incr i} {
        lappend node [expr {[lindex $columns $i] + $half_pitch}]
    }

    # diffusion and gates
    set n_gates {}
    set p_gates {}
    foreach x $columns n $wn p $wp {
        lappend n_gates $x $n
        lappend p_gates $x $p
        row::column $x $n $p
    }
    row::run n $x0 $end $n_gates
    row::run p $x0 $end $p_gates

    # gate contacts; the CON input of c9 sits beside its column, away from
    # the drain
    foreach {i track} {1 2 2 3 3 4 4 3 5 2 6 2 7 3 8 4 10 4 11 2 12 3} {
        row::gate_contact [lindex $columns [expr {$i - 1}]] [set t$track]
    }
    row::gate_contact [expr {[lindex $columns 8] - 0.115}] $t1

    # a node's contacts fit the narrower of its two gates
    foreach i {0 1 2 3 4 5 6 7 8 9 10 11 12} {
        set left [expr {max($i - 1, 0)}]
        set node_n($i) [expr {min([lindex $wn $left], [lindex $wn $i])}]
        set node_p($i) [expr {min([lindex $wp $left], [lindex $wp $i])}]
    }

    foreach i {1 5 7 12} {
        supply [lindex $node $i] $node_n($i) $node_p($i)
    }

    # n2, p2 and m1, q1 on Metal2
    foreach {a b} {0 2 6 8} {
        foreach i [list $a $b] {
            row::diff_contacts n [lindex $node $i] {*}[row::n_span $node_n($i)] [expr {$n_via - 0.145}] {}
            row::diff_contacts p [lindex $node $i] {*}[row::p_span $node_p($i)] {} [expr {$p_via + 0.145}]
        }
        row::jumper [lindex $node $a] $n_via [lindex $node $b] $n_via
        row::jumper [lindex $node $a] $p_via [lindex $node $b] $p_via
    }

    # CON: NMOS drain up to T1, PMOS drain down on Metal2
    set x [lindex $node 3]
    row::diff_contacts n $x {*}[row::n_span $node_n(3)] {} $t1
    row::diff_contacts p $x {*}[row::p_span $node_p(3)] {} [expr {$p_via + 0.145}]
    row::crossing $x $t1 $p_via

    # SN: the same, narrowed and moved clear of the CON gate contact
    set x [lindex $node 9]
    lassign [row::diff_contacts n $x {*}[row::n_span $node_n(9)]] - top
    row::metal1 [expr {$x - 0.03}] [expr {$top - 0.01}] [expr {$x + 0.13}] $t1
    row::diff_contacts p $x {*}[row::p_span $node_p(9)] {} [expr {$p_via + 0.145}]
    row::crossing [expr {$x + 0.10}] $t1 $p_via

    return [dict create c [lrange $columns 0 11] node $node g13 $g13 \
        out [expr {$g13 + 0.305}] end $end]
}
