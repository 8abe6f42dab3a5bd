# complementary static full adder, Digital Integrated Circuits, Section 7.3.2
# (Fig. 7.5, Eq. 7.6), with the CI devices of the carry gate next to CON
#
# floorplan, left to right:
#   NMOS  CO |CON| VSS   break
#         n2 |B| VSS |A| n1 |B| CON |CI| n2 |A| VSS                  carry gate
#            |A| m1 |B| VSS |CI| m1 |CON| SN |CI| m2 |A| m3 |B| VSS   sum gate
#         break   VSS |SN| S
#   PMOS  CO |CON| VDD   break
#         VDD |B| p2 |A| p3 |B| CON |CI| p2 |A| VDD
#             |A| q1 |B| VDD |CI| q1 |CON| SN |CI| q3 |A| q2 |B| q1
#         break   VDD |SN| S
# The PMOS sum network is the dual of the NMOS one, so its path ends on q1
# and the S inverter takes a strip of its own.
#
# tracks between the rows: T1 carries CON (left) and SN (right), T2 A,
# T3 B, T4 CI. Above the PMOS row, TP joins p2 (nodes 1 and 4) and q1
# (nodes 8 and 12) on Metal1.
#
# Metal2 is used only where Metal1 cannot close a net:
#   CON and SN, from the NMOS row to the PMOS row across the input tracks;
#   n2 (nodes 0 and 4) and m1 (nodes 6 and 8), split by a VSS strap to the rail;
#   q1 (nodes 6 and 8), split by a VDD strap to the rail.

row::begin apsis_fa28_1 19

# device widths (um), from the schematic
set carry_n 0.42
set carry_p 0.69
set sum_n 0.30
set sum_p 0.30
set inverter_n 0.42
set inverter_p 0.62

# rows and tracks
set n_top 1.00
set p_bottom 2.61
row::rows $n_top $p_bottom
set t1 1.22
set t2 1.61
set t3 2.00
set t4 2.39
set tp 3.26
set n_via 0.70
set p_via 2.85
# TP keeps 0.22 um (M1.e) from the VDD rail; Metal1 of CON and SN in the
# PMOS row stays a space below TP
set below_tp [expr {$tp - 0.08 - [row::rule M1_b]}]

# columns
set half_pitch [expr {[row::pitch] / 2.0}]
set left 0.295
set g14 [expr {$left + 0.455}]
set co_node [expr {$g14 - 0.305}]
set vss_co [expr {$g14 + $half_pitch}]
set co_strip_end [expr {$g14 + 0.405}]
set main_start [expr {$co_strip_end + [row::rule Act_b]}]
set i 0
foreach x [row::columns [expr {$main_start + 0.405}] 12] {
    set c([incr i]) $x
}
for {set i 1} {$i <= 12} {incr i} {
    set node($i) [expr {$c($i) + $half_pitch}]
}
set node(0) [expr {$main_start + 0.15}]
set main_end [expr {$c(12) + 0.405}]
set s_strip_start [expr {$main_end + [row::rule Act_b]}]
set vss_s [expr {$s_strip_start + 0.15}]
set g13 [expr {$vss_s + $half_pitch}]
set s_node [expr {$g13 + 0.305}]
set s_strip_end [expr {$g13 + 0.455}]

# diffusion; the carry and sum gates share node 5, and the step between
# their widths keeps Act.c on the wider side
foreach {x0 x1} [list $left $co_strip_end $s_strip_start $s_strip_end] {
    row::diffusion n $x0 $x1 {*}[row::n_span $inverter_n]
    row::diffusion p $x0 $x1 {*}[row::p_span $inverter_p]
}
foreach {kind carry sum} [list n $carry_n $sum_n p $carry_p $sum_p] {
    if {$carry >= $sum} {
        set step [expr {$c(5) + 0.065 + [row::rule Act_c]}]
    } else {
        set step [expr {$c(6) - 0.065 - [row::rule Act_c]}]
    }
    row::diffusion $kind $main_start $step {*}[row::${kind}_span $carry]
    row::diffusion $kind $step $main_end {*}[row::${kind}_span $sum]
    set narrow($kind) [expr {min($carry, $sum)}]
}

# gates
row::column $g14 $inverter_n $inverter_p
row::column $g13 $inverter_n $inverter_p
for {set i 1} {$i <= 12} {incr i} {
    if {$i <= 5} {
        set wn $carry_n
        set wp $carry_p
    } else {
        set wn $sum_n
        set wp $sum_p
    }
    row::column $c($i) $wn $wp
}

# gate contacts; those on T1 sit beside their column, away from the drain
foreach {i track} {1 3 2 2 3 3 4 4 5 2 6 2 7 3 8 4 10 4 11 2 12 3} {
    row::gate_contact $c($i) [set t$track]
}
row::gate_contact [expr {$c(9) - 0.115}] $t1
row::gate_contact [expr {$g13 - 0.115}] $t1
row::gate_contact [expr {$g14 + 0.115}] $t1

# input pins
row::input A $t2 [expr {$c(2) - 0.13}] [expr {$c(11) + 0.13}]
row::input B $t3 [expr {$c(1) - 0.13}] [expr {$c(12) + 0.13}]
row::input CI $t4 [expr {$c(4) - 0.13}] [expr {$c(10) + 0.13}]

# supply nodes
foreach {x wn} [list $vss_co $inverter_n $vss_s $inverter_n $node(1) $carry_n \
        $node(5) $narrow(n) $node(7) $sum_n $node(12) $sum_n] {
    row::diff_contacts n $x {*}[row::n_span $wn] 0 {}
}
foreach {x wp} [list $vss_co $inverter_p $vss_s $inverter_p $node(0) $carry_p \
        $node(5) $narrow(p) $node(7) $sum_p] {
    row::diff_contacts p $x {*}[row::p_span $wp] {} 3.78
}

# n2 and m1 in the NMOS row on Metal2, across a VSS strap
foreach {a b wn} [list 0 4 $carry_n 6 8 $sum_n] {
    foreach i [list $a $b] {
        row::diff_contacts n $node($i) {*}[row::n_span $wn] [expr {$n_via - 0.145}] {}
    }
    row::jumper $node($a) $n_via $node($b) $n_via
}

# p2 on TP over CON
foreach i {1 4} {
    row::diff_contacts p $node($i) {*}[row::p_span $carry_p] {} [expr {$tp + 0.08}]
}
row::track $tp [expr {$node(1) - 0.13}] [expr {$node(4) + 0.13}] 0.16

# q1: nodes 6 and 8 on Metal2 across the VDD strap, nodes 8 and 12 on TP over SN
# (node 6 rises as high as the others, for Metal1 area)
foreach i {6 8 12} {
    row::diff_contacts p $node($i) {*}[row::p_span $sum_p] {} [expr {$tp + 0.08}]
}
row::jumper $node(6) $p_via $node(8) $p_via
row::track $tp [expr {$node(8) - 0.13}] [expr {$node(12) + 0.13}] 0.16

# CON: NMOS drain up to T1, PMOS drain down on Metal2, its contacts kept below TP
lassign [row::p_span $carry_p] y0 y1
row::diff_contacts n $node(3) {*}[row::n_span $carry_n] {} $t1
row::diff_contacts p $node(3) $y0 [expr {min($y1, $below_tp + [row::rule Cnt_c])}] {} [expr {$p_via + 0.145}]
# between T4 and TP the strap is widened to the Metal1 area (M1.d)
row::metal1 [expr {$node(3) - 0.15}] [expr {$y0 + [row::rule Cnt_c]}] [expr {$node(3) + 0.15}] $below_tp
row::crossing $node(3) $t1 $p_via
row::track $t1 [expr {$g14 + 0.115}] [expr {$c(9) - 0.115}] 0.16

# SN: the same, narrowed and moved clear of the CON gate contact
set sn_via [expr {$node(9) + 0.10}]
lassign [row::diff_contacts n $node(9) {*}[row::n_span $sum_n]] - top
row::metal1 [expr {$node(9) - 0.03}] [expr {$top - 0.01}] [expr {$node(9) + 0.13}] $t1
lassign [row::p_span $sum_p] y0 y1
row::diff_contacts p $node(9) $y0 [expr {min($y1, $below_tp + [row::rule Cnt_c])}] {} [expr {$p_via + 0.145}]
row::crossing $sn_via $t1 $p_via
row::track $t1 [expr {$node(9) - 0.03}] [expr {$g13 - 0.115}] 0.16

# outputs, narrowed between the rows away from the inverter's gate contact
row::output CO $co_node -0.025 $inverter_n $inverter_p
row::output S $s_node 0.025 $inverter_n $inverter_p
