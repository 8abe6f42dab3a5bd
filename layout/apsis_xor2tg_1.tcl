# transmission-gate XOR2, Digital Integrated Circuits, A Design Perspective,
# lecture slides Arithmetic Circuits ("Transmission Gate XOR"), with an
# inverter on each pin and on the output
#
# floorplan, left to right, one diffusion run (a split column is one
# transmission gate, its NMOS gate named first):
#   BN |B| VSS |A| AN |BN/B| XN |B/BN| AA |AN| VSS |XN| X
#
# B reaches both gate halves over a poly bar between the rows, with a pad on
# the first gate and a riser up to L5. BN takes pads below the bar on the
# first gate and above it on the second, each with a riser down to L0. L0
# and L5 lie inside the rows, so the A and B pins between the rows are
# crossed by no Metal2 of the cell. AN and XN reach the inverter gates on
# their right over L3 and L1.

row::begin apsis_xor2tg_1 9

# device widths (um), from the schematic
set input_n 0.50
set input_p 0.65
set buffer_n 0.42
set buffer_p 0.62
set gate_w 0.30
set output_n 0.42
set output_p 0.62

# rows, Metal2 levels and the bar
set n_top 0.98
set p_bottom 2.65
row::rows $n_top $p_bottom
set l0 0.79
set l1 1.20
set l3 2.02
set l4 2.43
set l5 2.84
set bar 1.815
set cap [expr {[row::rule Gat_a] / 2.0}]
set bar_low [expr {$bar - $cap}]
set bar_high [expr {$bar + $cap}]
set pad [expr {[row::rule Cnt_a] / 2.0 + [row::rule Cnt_d]}]

# pitches: contacted, and wide beside a split gate that carries a Via1
set half [expr {[row::pitch] / 2.0}]
set wide [row::split_pitch]
set edge [row::edge]

# columns
set x_bn 0.27
set c_b [expr {$x_bn + $half}]
set x_vss1 [expr {$c_b + $half}]
set c_a [expr {$x_vss1 + $half}]
set x_an [expr {$c_a + $half}]
set y1 [expr {$x_an + $wide}]
set x_xn [expr {$y1 + $wide}]
set y2 [expr {$x_xn + $wide}]
set x_aa [expr {$y2 + $wide}]
set c_an [expr {$x_aa + $half}]
set x_vss2 [expr {$c_an + $half}]
set c_xn [expr {$x_vss2 + $half}]
set x_x [expr {$c_xn + $half}]

# diffusion
foreach {kind input buffer output} [list n $input_n $buffer_n $output_n p $input_p $buffer_p $output_p] {
    row::run $kind [expr {$x_bn - $edge}] [expr {$x_x + $edge}] \
        [list $c_b $input $c_a $input $y1 $gate_w $y2 $gate_w $c_an $buffer $c_xn $output]
}

# gates
row::column $c_b $input_n $input_p
row::column $c_a $input_n $input_p
row::column $c_an $buffer_n $buffer_p
row::column $c_xn $output_n $output_p

# transmission gates: the first takes BN below the bar and B above it, the
# second B below and BN above
row::cut $y1 $gate_w $gate_w [expr {$l1 + $pad}] $bar_low
row::cut $y2 $gate_w $gate_w $bar_high [expr {$l4 - $pad}]
row::bar [expr {$y1 - $cap}] [expr {$y2 + $cap}] $bar

# BN pads and their risers down to L0
row::gate_contact $y1 $l1 vertical
row::metal1 [expr {$y1 - 0.08}] [expr {$l0 - 0.145}] [expr {$y1 + 0.08}] [expr {$l1 + 0.13}]
row::gate_contact $y2 $l4 vertical
row::metal1 [expr {$y2 - 0.08}] [expr {$l0 - 0.145}] [expr {$y2 + 0.08}] [expr {$l4 + 0.13}]
foreach x [list $x_bn $y1 $y2] {
    row::via $x $l0 vertical horizontal
}
row::track2 $l0 [expr {$x_bn - 0.145}] [expr {$y2 + 0.145}]

# B pad on the bar and its riser up to L5
row::gate_contact $y1 $bar vertical
row::metal1 [expr {$y1 - 0.08}] [expr {$bar - 0.13}] [expr {$y1 + 0.08}] $l5
row::via $y1 $l5 vertical horizontal

# supply nodes; the VSS contacts between the A and B pins sit low in the NMOS
# row and high in the PMOS row, so that both pins fit between their straps
row::diff_contacts n $x_vss1 [lindex [row::n_span $input_n] 0] 0.80 0 {}
row::diff_contacts p $x_vss1 2.93 [lindex [row::p_span $input_p] 1] {} 3.78
row::diff_contacts n $x_vss2 {*}[row::n_span [expr {min($buffer_n, $output_n)}]] 0 {}
row::diff_contacts p $x_vss2 {*}[row::p_span [expr {min($buffer_p, $output_p)}]] {} 3.78

# shared nodes
row::node $x_bn $input_n $input_p
row::node $x_an $gate_w $gate_w
row::node $x_xn $gate_w $gate_w
row::node $x_aa $gate_w $gate_w

# AN to the AA inverter over L3, XN to the output inverter over L1; each
# pad takes enough Metal1 for M1.d
set an_pad [expr {$c_an + 0.115}]
set xn_pad [expr {$c_xn - 0.115}]
row::gate_contact $an_pad $l3 vertical
row::gate_contact $xn_pad $l1 vertical
foreach {x level} [list $x_an $l3 $an_pad $l3 $x_xn $l1 $xn_pad $l1] {
    row::via $x $level vertical horizontal
}
row::metal1 [expr {$an_pad - 0.105}] 1.80 [expr {$an_pad + 0.105}] 2.24
row::metal1 [expr {$xn_pad - 0.105}] 1.055 [expr {$xn_pad + 0.105}] 1.50
row::track2 $l3 [expr {$x_an - 0.145}] [expr {$an_pad + 0.145}]
row::track2 $l1 [expr {$x_xn - 0.145}] [expr {$xn_pad + 0.145}]

# input pins beside the VSS node between them: A low, B high; B runs on into
# the PMOS row, where its Via1 meets L5
set a_pin [expr {$c_a - 0.115}]
set b_pin [expr {$c_b + 0.115}]
row::gate_contact $a_pin 1.30 vertical
row::riser A $a_pin 0.95 1.65
row::gate_contact $b_pin 2.00 vertical
row::riser B $b_pin 1.83 2.795
row::via $b_pin 2.65 vertical vertical
row::track2 $l5 [expr {$b_pin - 0.1}] [expr {$y1 + 0.145}]

# output
row::output X $x_x 0.03 $output_n $output_p
