# transmission-gate full adder, Digital Integrated Circuits, A Design
# Perspective, lecture slides Arithmetic Circuits ("Transmission Gate Full
# Adder"), with an inverter on every pin
#
# floorplan, left to right (a split column is one transmission gate, its
# NMOS gate named first):
#   S |SN| VSS |CI| CIN                                      sum and carry inverters
#   VSS |CIN| CIB |P/PN| SN |PN/P| CIN |P/PN| CON |PN/P| AN   CIB inverter, sum and carry multiplexers
#   PN |P| VSS |CON| CO                                      PN and CO inverters
#   VSS |A| AN |B/BN| P |BN/B| AA |AN| VSS                   A inverter, P multiplexer, AA inverter
#   BN |B| VSS                                               B inverter
#
# P reaches its four halves over one poly bar between the rows, which runs on
# into the gate of the PN inverter; the PN halves take pads below the bar
# (L1) and above it, where a riser takes them up to L5. B and BN do the same
# over the P multiplexer, whose bar takes B from a riser at L3.
#
# Every multiplexer node is a Metal1 strap from row to row, so nets cross on
# Metal2: L0 over the NMOS row carries P from a pad on the bar, L1 and L5
# carry PN and BN, L2 CIN and CON, L3 B, L4 SN and AN. The pins CI and A
# stand between the rows under L4, the only level that crosses them, B ends
# its own track on L3, and the vias next to a pin stand aside so that the
# router can land on it.

row::begin apsis_fatg_1 23

# device widths (um), from the schematic
set select_n 0.50
set select_p 0.65
set cib_n 0.30
set cib_p 0.42
set carry_inverter_n 0.50
set carry_inverter_p 0.65
set gate_w 0.30
set carry_gate_w 0.30
set output_n 0.50
set output_p 0.65

# rows, Metal2 levels and the bar
set n_top 0.98
set p_bottom 2.65
row::rows $n_top $p_bottom
set l0 0.79
set l1 1.20
set l2 1.61
set l3 2.02
set l4 2.43
set l5 2.84
set bar 1.815
set cap [expr {[row::rule Gat_a] / 2.0}]
set bar_low [expr {$bar - $cap}]
set bar_high [expr {$bar + $cap}]
set pad [expr {[row::rule Cnt_a] / 2.0 + [row::rule Cnt_d]}]

# pitches: contacted; a split gate with a Via1 keeps M1.b from the strap
# beside it
set half [expr {[row::pitch] / 2.0}]
set wide [row::split_pitch]
set edge [row::edge]
set break [row::rule Act_b]
# Via1 moved off a strap into the break beside it, clear of the pin
set aside 0.145

# sum and carry inverters
set x_s 0.27
set c_sn [expr {$x_s + $half}]
set x_vss1 [expr {$c_sn + $half}]
set c_ci [expr {$x_vss1 + $half}]
set x_cin1 [expr {$c_ci + $half}]
set end1 [expr {$x_cin1 + $edge}]

# CIB inverter and the sum and carry multiplexers
set start2 [expr {$end1 + $break}]
set x_vss2 [expr {$start2 + $edge}]
set c_cb [expr {$x_vss2 + $half}]
set x_cib [expr {$c_cb + $half}]
set x1 [expr {$x_cib + $wide}]
set x_sn [expr {$x1 + $wide}]
set x2 [expr {$x_sn + $wide}]
set x_cin [expr {$x2 + $wide}]
set x3 [expr {$x_cin + $wide}]
set x_con [expr {$x3 + $wide}]
set x4 [expr {$x_con + $wide}]
set x_an2 [expr {$x4 + $wide}]
set end2 [expr {$x_an2 + $edge}]

# PN and CO inverters
set start3 [expr {$end2 + $break}]
set x_pn [expr {$start3 + $edge}]
set c_p [expr {$x_pn + $half}]
set x_vss3 [expr {$c_p + $half}]
set c_con [expr {$x_vss3 + $half}]
set x_co [expr {$c_con + $half}]
set end3 [expr {$x_co + $edge}]

# A inverter, P multiplexer, AA inverter
set start4 [expr {$end3 + $break}]
set x_vss4 [expr {$start4 + $edge}]
set c_a [expr {$x_vss4 + $half}]
set x_an5 [expr {$c_a + $half}]
set y1 [expr {$x_an5 + $wide}]
set x_p [expr {$y1 + $wide}]
set y2 [expr {$x_p + $wide}]
set x_aa [expr {$y2 + $wide}]
set c_an [expr {$x_aa + $half}]
set x_vss5 [expr {$c_an + $half}]
set end4 [expr {$x_vss5 + $edge}]

# B inverter
set start5 [expr {$end4 + $break}]
set x_bn [expr {$start5 + $edge}]
set c_b [expr {$x_bn + $half}]
set x_vss6 [expr {$c_b + $half}]
set end5 [expr {$x_vss6 + $edge}]

# diffusion
foreach {kind select carry_inverter output} [list \
        n $select_n $carry_inverter_n $output_n p $select_p $carry_inverter_p $output_p] {
    row::run $kind [expr {$x_s - $edge}] $end1 [list $c_sn $output $c_ci $carry_inverter]
    row::run $kind $start2 $end2 [list $c_cb [set cib_$kind] $x1 $gate_w $x2 $gate_w $x3 $carry_gate_w $x4 $carry_gate_w]
    row::run $kind $start3 $end3 [list $c_p $select $c_con $output]
    row::run $kind $start4 $end4 [list $c_a $select $y1 $gate_w $y2 $gate_w $c_an $select]
    row::run $kind $start5 $end5 [list $c_b $select]
}

# gates
row::column $c_sn $output_n $output_p
row::column $c_ci $carry_inverter_n $carry_inverter_p
row::column $c_cb $cib_n $cib_p
row::column $c_p $select_n $select_p
row::column $c_con $output_n $output_p
row::column $c_b $select_n $select_p
row::column $c_an $select_n $select_p
row::column $c_a $select_n $select_p

# split gates: the select joins the bar from below (low) or above (high); the
# complement takes a pad at L1 (below) or at L4 with a riser to L5 (above)
set pad_top [expr {$l1 + $pad}]
set pad_bottom [expr {$l4 - $pad}]
foreach {x width side} [list $x1 $gate_w low $x2 $gate_w high $x3 $carry_gate_w low \
        $x4 $carry_gate_w high $y1 $gate_w low $y2 $gate_w high] {
    if {$side eq "low"} {
        row::cut $x $width $width $bar_high $pad_bottom
        row::gate_contact $x $l4 vertical
        row::metal1 [expr {$x - 0.08}] [expr {$l4 - 0.13}] [expr {$x + 0.08}] $l5
        row::via $x $l5 vertical horizontal
    } else {
        row::cut $x $width $width $pad_top $bar_low
        row::gate_contact $x $l1 vertical
        row::via $x $l1 vertical horizontal
    }
}
# Metal1 area of the L1 pads, kept clear of the L2 and L0 vias beside them
foreach x [list $x2 $x4] {
    row::metal1 [expr {$x - 0.105}] 0.90 [expr {$x + 0.105}] [expr {$l1 + 0.145}]
}
row::metal1 [expr {$y2 - 0.105}] [expr {$l1 - 0.145}] [expr {$y2 + 0.105}] 1.50

# select bars: P from x1 into the PN inverter, B over the P multiplexer
row::bar [expr {$x1 - $cap}] [expr {$c_p + $cap}] $bar
row::bar [expr {$y1 - $cap}] [expr {$y2 + $cap}] $bar

# B pad on the bar at y2 and its riser up to L3
row::gate_contact $y2 $bar vertical
row::metal1 [expr {$y2 - 0.08}] [expr {$bar - 0.13}] [expr {$y2 + 0.08}] [expr {$l3 + 0.145}]
row::via $y2 $l3 vertical horizontal

# P pad on the bar at x3 and its riser down to L0
row::gate_contact $x3 $bar vertical
row::metal1 [expr {$x3 - 0.08}] [expr {$l0 - 0.145}] [expr {$x3 + 0.08}] [expr {$bar + 0.13}]
row::via $x3 $l0 vertical horizontal

# supply nodes; the VDD contacts beside the SN and AN pads are held to one,
# so that their straps start M1.b above the pads
foreach {x wn wp} [list $x_vss1 $output_n [expr {min($output_p, 0.42)}] $x_vss2 $cib_n $cib_p \
        $x_vss3 [expr {min($select_n, $output_n)}] [expr {min($select_p, $output_p)}] \
        $x_vss4 $select_n $select_p $x_vss5 $select_n [expr {min($select_p, 0.42)}] \
        $x_vss6 $select_n $select_p] {
    row::diff_contacts n $x {*}[row::n_span $wn] 0 {}
    row::diff_contacts p $x {*}[row::p_span $wp] {} 3.78
}

# shared nodes, each a strap from row to row
row::node $x_cin1 $carry_inverter_n $carry_inverter_p
row::node $x_cib [expr {min($cib_n, $gate_w)}] [expr {min($cib_p, $gate_w)}]
row::node $x_sn $gate_w $gate_w
row::node $x_cin [expr {min($gate_w, $carry_gate_w)}] [expr {min($gate_w, $carry_gate_w)}]
row::node $x_con $carry_gate_w $carry_gate_w
row::node $x_an2 $carry_gate_w $carry_gate_w
row::node $x_pn $select_n $select_p
row::node $x_bn $select_n $select_p
row::node $x_an5 $gate_w $gate_w
row::node $x_p $gate_w $gate_w
row::node $x_aa [expr {min($select_n, $gate_w)}] [expr {min($select_p, $gate_w)}]

# inverter pads beside their supply node, with their Via1: SN at L4 above
# the CI pin, AN at L4 and CIN at L2
foreach {x level low high} [list \
        [expr {$c_sn + 0.115}] $l4 2.13 [expr {$l4 + 0.145}] \
        [expr {$c_an + 0.115}] $l4 2.13 [expr {$l4 + 0.145}] \
        [expr {$c_cb - 0.115}] $l2 1.385 1.835] {
    row::gate_contact $x $level vertical
    row::metal1 [expr {$x - 0.105}] $low [expr {$x + 0.105}] $high
    row::via $x $level vertical horizontal
}

# CON pad, its Via1 at the middle of the supply node, clear of the CO pin
set con_via $x_vss3
row::gate_contact [expr {$c_con - 0.115}] $l2 vertical
row::metal1 [expr {$con_via - 0.105}] [expr {$l2 - 0.225}] [expr {$c_con - 0.035}] [expr {$l2 + 0.105}]
row::via $con_via $l2 vertical horizontal

# vias on the straps; those beside the CI and B pins stand in the break
set cin_via [expr {$x_cin1 + $aside}]
set bn_via [expr {$x_bn - $aside}]
row::metal1 $x_cin1 [expr {$l2 - 0.105}] [expr {$cin_via + 0.105}] [expr {$l2 + 0.105}]
row::metal1 [expr {$bn_via - 0.105}] [expr {$l1 - 0.105}] $x_bn [expr {$l1 + 0.105}]
foreach {x level} [list $cin_via $l2 $x_cin $l2 $x_con $l2 $x_sn $l4 $x_an2 $l4 \
        $x_pn $l1 $x_pn $l5 $bn_via $l1 $x_bn $l5 $x_an5 $l4 $x_p $l0] {
    row::via $x $level vertical horizontal
}

# Metal2 tracks
foreach {level from to} [list \
        $l0 $x3 $x_p \
        $l1 $x2 $x_pn \
        $l1 $y2 $bn_via \
        $l2 $cin_via $x_cin \
        $l2 $x_con $con_via \
        $l4 [expr {$c_sn + 0.115}] $x_sn \
        $l4 $x_an2 [expr {$c_an + 0.115}] \
        $l5 $x1 $x_pn \
        $l5 $y1 $x_bn \
        $l3 $y2 [expr {$c_b + 0.115}]] {
    row::track2 $level $from $to
}

# input pins, each on its pad beside a supply node; B takes its Via1 at L3
foreach {name x y} [list CI [expr {$c_ci - 0.115}] 1.40 A [expr {$c_a - 0.115}] 1.40] {
    row::gate_contact $x $y vertical
    row::riser $name $x 1.10 1.95
}
row::gate_contact [expr {$c_b + 0.115}] 1.40 vertical
row::riser B [expr {$c_b + 0.115}] 1.03 [expr {$l3 + 0.145}]
row::via [expr {$c_b + 0.115}] $l3 vertical horizontal

# outputs
row::output S $x_s -0.025 $output_n $output_p
row::output CO $x_co 0.025 $output_n $output_p
