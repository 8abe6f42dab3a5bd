# static half adder: a NAND gate and an OAI gate, each with an inverter
#
# floorplan, left to right (a column is NMOS node/PMOS node):
#   CO |N| VSS/VDD |A| m1/N |B| N/VDD            carry inverter, NAND gate
#   m2/XN |B| VSS/m3 |A| m2/VDD |N| XN           OAI gate
#   VSS/VDD |XN| S                               sum inverter
#
# N is a track between the rows from the carry inverter's gate to the OAI
# gate's; its PMOS drain comes down to it on Metal2 at the m1/N column, which
# leaves Metal1 between the rows free for the pins: B on a track above N, A
# on one above B. The OAI gate joins m2 on Metal2 over the NMOS row (L0) and
# XN over the PMOS row (L5), so that its mixed column keeps out from between
# the rows.

row::begin apsis_ha_1 11

# device widths (um), from the schematic
set nand_n 0.50
set nand_p 0.50
set carry_n 0.42
set carry_p 0.62
set oai_n 0.30
set oai_p 0.42
set sum_n 0.42
set sum_p 0.62

# rows, Metal2 levels and tracks
row::rows 0.98 2.65
set l0 0.79
set l5 2.84
set track_n 1.23
set track_b 1.63
set track_a 2.04

# pitches; the gate contacts of N and XN stand beside their columns, clear
# of the straps
set half [expr {[row::pitch] / 2.0}]
set edge [row::edge]
set break [row::rule Act_b]
set beside 0.10

# carry inverter and NAND gate
set x_co 0.27
set c_n1 [expr {$x_co + $half}]
set x_vss1 [expr {$c_n1 + $half}]
set c_a1 [expr {$x_vss1 + $half}]
set x_n1 [expr {$c_a1 + $half}]
set c_b1 [expr {$x_n1 + $half}]
set x_n2 [expr {$c_b1 + $half}]
set end1 [expr {$x_n2 + $edge}]

# OAI gate
set start2 [expr {$end1 + $break}]
set x_m2a [expr {$start2 + $edge}]
set c_b2 [expr {$x_m2a + $half}]
set x_vss2 [expr {$c_b2 + $half}]
set c_a2 [expr {$x_vss2 + $half}]
set x_m2b [expr {$c_a2 + $half}]
set c_n2 [expr {$x_m2b + $half}]
set x_xn [expr {$c_n2 + $half}]
set end2 [expr {$x_xn + $edge}]

# sum inverter
set start3 [expr {$end2 + $break}]
set x_vss3 [expr {$start3 + $edge}]
set c_xn [expr {$x_vss3 + $half}]
set x_s [expr {$c_xn + $half}]
set end3 [expr {$x_s + $edge}]

# diffusion
foreach {kind nand carry oai sum} [list n $nand_n $carry_n $oai_n $sum_n p $nand_p $carry_p $oai_p $sum_p] {
    row::run $kind [expr {$x_co - $edge}] $end1 [list $c_n1 $carry $c_a1 $nand $c_b1 $nand]
    row::run $kind $start2 $end2 [list $c_b2 $oai $c_a2 $oai $c_n2 $oai]
    row::run $kind $start3 $end3 [list $c_xn $sum]
}

# gates
row::column $c_n1 $carry_n $carry_p
row::column $c_a1 $nand_n $nand_p
row::column $c_b1 $nand_n $nand_p
row::column $c_b2 $oai_n $oai_p
row::column $c_a2 $oai_n $oai_p
row::column $c_n2 $oai_n $oai_p
row::column $c_xn $sum_n $sum_p

# supply nodes
foreach {x wn wp} [list $x_vss1 [expr {min($carry_n, $nand_n)}] [expr {min($carry_p, $nand_p)}] \
        $x_vss3 $sum_n $sum_p] {
    row::diff_contacts n $x {*}[row::n_span $wn] 0 {}
    row::diff_contacts p $x {*}[row::p_span $wp] {} 3.78
}
row::diff_contacts n $x_vss2 {*}[row::n_span $oai_n] 0 {}
row::diff_contacts p $x_n2 {*}[row::p_span $nand_p] {} 3.78
row::diff_contacts p $x_m2b {*}[row::p_span $oai_p] {} 3.78

# N: PMOS drain down on Metal2, NMOS drain up to its track
row::diff_contacts p $x_n1 {*}[row::p_span $nand_p]
row::crossing $x_n1 $track_n $l5
row::diff_contacts n $x_n2 {*}[row::n_span $nand_n] {} $track_n
row::gate_contact [expr {$c_n1 + $beside}] $track_n vertical
row::gate_contact [expr {$c_n2 - $beside}] $track_n vertical
row::track $track_n [expr {$c_n1 + $beside - 0.08}] [expr {$c_n2 - $beside + 0.08}] 0.16

# m2 over the NMOS row, its straps long enough for Metal1 area
foreach x [list $x_m2a $x_m2b] {
    row::diff_contacts n $x {*}[row::n_span $oai_n] 0.55 {}
}
row::jumper $x_m2a $l0 $x_m2b $l0

# XN over the PMOS row, and on B's level to the sum inverter
row::diff_contacts p $x_m2a {*}[row::p_span $oai_p] {} 3.10
row::node $x_xn $oai_n $oai_p
row::jumper $x_m2a $l5 $x_xn $l5
row::gate_contact [expr {$c_xn - $beside}] $track_b vertical
row::track $track_b $x_xn [expr {$c_xn - $beside + 0.08}] 0.16

# input pins
foreach {name level left right} [list A $track_a $c_a1 $c_a2 B $track_b $c_b1 $c_b2] {
    row::gate_contact $left $level
    row::gate_contact $right $level
    row::input $name $level [expr {$left - 0.13}] [expr {$right + 0.13}]
}

# outputs
row::output CO $x_co -0.025 $carry_n $carry_p
row::output S $x_s 0.025 $sum_n $sum_p
