# mirror adder, Digital Integrated Circuits, Section 7.3.2 (Fig. 7.7), with
# its output inverters
#
# floorplan, left to right (NMOS row; the PMOS row mirrors it on VDD):
#   CO |CON| VSS   break
#   n2 |A| VSS |B| n2 |CI| CON |B| n1 |A| VSS          carry gate
#      |A| m1 |B| VSS |CI| m1 |CON| SN |CI| m2 |A| m3 |B| VSS   sum gate
#      |SN| S
# tracks between the rows: T1 carries CON (left) and SN (right), T2 A,
# T3 B, T4 CI. CON and SN cross to the PMOS row on Metal2, as do the
# n2, m1 pairs that a VSS or VDD node splits.

row::begin apsis_famir_1 18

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
set n_via 0.70
set p_via 2.95

# columns
set left 0.295
set g14 [expr {$left + 0.455}]
set co_node [expr {$g14 - 0.305}]
set half_pitch [expr {[row::pitch] / 2.0}]
set vss_co [expr {$g14 + $half_pitch}]
set co_strip_end [expr {$g14 + 0.405}]
set main_start [expr {$co_strip_end + [row::rule Act_b]}]
set i 0
foreach x [row::columns [expr {$main_start + 0.405}] 13] {
    set c([incr i]) $x
}
for {set i 1} {$i <= 12} {incr i} {
    set node($i) [expr {$c($i) + $half_pitch}]
}
set node(0) [expr {$main_start + 0.15}]
set g13 $c(13)
set s_node [expr {$g13 + 0.305}]
set main_end [expr {$g13 + 0.455}]

# diffusion
lassign [row::n_span $inverter_n] y0 y1
row::diffusion n $left $co_strip_end $y0 $y1
lassign [row::p_span $inverter_p] y0 y1
row::diffusion p $left $co_strip_end $y0 $y1
# width steps keep Act.c on the wider side
set carry_step [expr {$c(5) + 0.065 + [row::rule Act_c]}]
set inverter_step [expr {$g13 - 0.065 - [row::rule Act_c]}]
foreach {x0 x1 wn wp} [list \
        $main_start $carry_step $carry_n $carry_p \
        $carry_step $inverter_step $sum_n $sum_p \
        $inverter_step $main_end $inverter_n $inverter_p] {
    lassign [row::n_span $wn] y0 y1
    row::diffusion n $x0 $x1 $y0 $y1
    lassign [row::p_span $wp] y0 y1
    row::diffusion p $x0 $x1 $y0 $y1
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
foreach {i track} {1 2 2 3 3 4 4 3 5 2 6 2 7 3 8 4 10 4 11 2 12 3} {
    row::gate_contact $c($i) [set t$track]
}
row::gate_contact [expr {$c(9) - 0.115}] $t1
row::gate_contact [expr {$g13 - 0.115}] $t1
row::gate_contact [expr {$g14 + 0.115}] $t1

# input pins
row::input A $t2 [expr {$c(1) - 0.13}] [expr {$c(11) + 0.13}]
row::input B $t3 [expr {$c(2) - 0.13}] [expr {$c(12) + 0.13}]
row::input CI $t4 [expr {$c(3) - 0.13}] [expr {$c(10) + 0.13}]

# supply nodes
set vss_rail_top [row::spec vss_rail y1]
set vdd_rail_bottom [row::spec vdd_rail y0]
foreach {x wn wp} [list $vss_co $inverter_n $inverter_p \
        $node(1) $carry_n $carry_p $node(5) $sum_n $sum_p $node(7) $sum_n $sum_p \
        $node(12) $sum_n $sum_p] {
    row::diff_contacts n $x {*}[row::n_span $wn] 0 {}
    row::diff_contacts p $x {*}[row::p_span $wp] {} 3.78
}

# n2, p2 and m1, q1 on Metal2
foreach {a b wn wp} [list 0 2 $carry_n $carry_p 6 8 $sum_n $sum_p] {
    foreach i [list $a $b] {
        row::diff_contacts n $node($i) {*}[row::n_span $wn] [expr {$n_via - 0.145}] {}
        row::diff_contacts p $node($i) {*}[row::p_span $wp] {} [expr {$p_via + 0.145}]
    }
    row::jumper $node($a) $n_via $node($b) $n_via
    row::jumper $node($a) $p_via $node($b) $p_via
}

# CON: NMOS drain up to T1, PMOS drain down on Metal2
row::diff_contacts n $node(3) {*}[row::n_span $carry_n] {} $t1
row::diff_contacts p $node(3) {*}[row::p_span $carry_p] {} [expr {$p_via + 0.145}]
row::crossing $node(3) $t1 $p_via
row::track $t1 [expr {$g14 + 0.115}] [expr {$c(9) - 0.115}] 0.16

# SN: the same, narrowed and moved clear of the CON gate contact
set sn_via [expr {$node(9) + 0.10}]
lassign [row::diff_contacts n $node(9) {*}[row::n_span $sum_n]] - top
row::metal1 [expr {$node(9) - 0.03}] [expr {$top - 0.01}] [expr {$node(9) + 0.13}] $t1
row::diff_contacts p $node(9) {*}[row::p_span $sum_p] {} [expr {$p_via + 0.145}]
row::crossing $sn_via $t1 $p_via
row::track $t1 [expr {$node(9) - 0.03}] [expr {$g13 - 0.115}] 0.16

# outputs, narrowed between the rows away from the inverter's gate contact
row::output CO $co_node -0.025 $inverter_n $inverter_p
row::output S $s_node 0.025 $inverter_n $inverter_p
