# 4-bit dynamic Manchester carry-chain section, Digital Integrated Circuits,
# A Design Perspective, Section 7.3.2 (Fig. 7.11), footed, with a keeper and
# an inverter on each carry node
#
# floorplan, left to right, the NMOS row's line first:
#   clock inverter, foot, CI pull-down and NI precharge
#     CLKN |CLK| VSS |CLKN| FOOT |CI| NI |CI| FOOT |CLKN| VSS
#     CLKN |CLK| VDD        VDD  |CLKN| NI
#   then for each bit k (N_-1 is NI) its P inverter and NOR, its pass
#   transistor, G pull-down, precharge and keeper, and its inverter
#     PN |P| VSS |PN| T |G| VSS   N_k-1 |T| N_k |G| FOOT    VSS |N| CO
#     PN |P| VDD |PN| Q |G| T     VDD |CLKN| N_k |CO  | VDD |N| CO
# The keeper's gate (CO) is 0.50 um long over a 0.15 um neck, and the room
# it takes beyond the pull-down below holds the NMOS row's break before the
# inverter.
#
# Between the rows, L carries G to the NOR and the pull-down (and CI), M
# carries T to the pass gate and N_k to its inverter, H carries PN, CLKN and
# CO to the keeper. The foot gates join on a poly bar at H, the CI gates on
# one at L.
#
# Every carry node (NI, N0 to N3) runs on Metal2 of its own: up from its NMOS
# contacts across L to M, where it turns to its inverter, and on to its PMOS
# contacts, and on the link level to the next pass transistor. No other net's
# Metal2 crosses a carry node. FOOT runs below the carry contacts, which stand
# above the FOOT level, and CLKN runs above the PMOS contacts, dropping to
# each precharge gate left of its node. The carry Metal2 itself passes over
# VSS and FOOT straps only, and over its own bit's G pin on L. Those
# crossings and the FOOT level beside the carry contacts still couple about
# 1.1 fF of FOOT onto each of NI and N0 to N2 in the extracted netlist. FOOT
# falls when CLK falls after a precharge with CI or a G high, which at ss
# takes N0 down to 1.00 V, 27 mV above the keeper check's 90% of the supply
# (doc/manchester.rst).

row::begin apsis_mcc4_1 45

# device widths (um), from the schematic
set clock_n 0.42
set clock_p 0.62
set foot_n 0.81
set carry_in_n 0.58
set precharge_p 0.30
set keeper_p 0.15
set keeper_l 0.50
set gating_n 0.30
set gating_p 0.42
set output_n 0.30
set output_p 0.62
# pass transistor and G pull-down of bits 0 to 3
set chain_n {0.82 0.59 0.42 0.30}

# input pins of bits 0 to 3
set propagate {P0 P1 P2 P3}
set generate {G0 G1 G2 G3}

# rows, tracks between them, Metal2 levels
row::rows 1.30 2.68
set low 1.52
set middle 1.91
set high 2.415
set foot_level 0.51
set link_level 0.92
set clock_level 3.37
# carry contacts stand above the FOOT level
set carry_floor 0.60
# pins standing between the rows
set riser_low 1.41
set riser_high 2.13
set riser_pad 1.75

# pitches and pads
set pitch [row::pitch]
set half [expr {$pitch / 2.0}]
set edge [row::edge]
set reach [row::neck_reach]
set pad [expr {[row::rule Cnt_a] / 2.0 + [row::rule Cnt_d]}]
set cap [expr {[row::rule Gat_a] / 2.0}]
set beside 0.115

# clock inverter, foot and CI pull-down
set x_clkn 0.27
set c_clk [expr {$x_clkn + $half}]
set x_vss1 [expr {$c_clk + $half}]
set c_foot1 [expr {$x_vss1 + $half}]
set x_foot1 [expr {$c_foot1 + $half}]
set c_ci1 [expr {$x_foot1 + $half}]
set x_ni [expr {$c_ci1 + $half}]
set c_ci2 [expr {$x_ni + $half}]
set x_foot2 [expr {$c_ci2 + $half}]
set c_foot2 [expr {$x_foot2 + $half}]
set x_vss2 [expr {$c_foot2 + $half}]

# diffusion
row::run n [expr {$x_clkn - $edge}] [expr {$x_vss2 + $edge}] \
    [list $c_clk $clock_n $c_foot1 $foot_n $c_ci1 $carry_in_n $c_ci2 $carry_in_n $c_foot2 $foot_n]
row::run p [expr {$x_clkn - $edge}] [expr {$x_ni + $edge}] [list $c_clk $clock_p $c_ci1 $precharge_p]

# gates; NI's precharge stands over the first CI gate
row::column $c_clk $clock_n $clock_p
row::n_half $c_foot1 $foot_n [expr {$high + $cap}]
row::cut $c_ci1 $carry_in_n $precharge_p [expr {$low + $cap}] [expr {$high - $cap}]
row::n_half $c_ci2 $carry_in_n [expr {$low + $cap}]
row::n_half $c_foot2 $foot_n [expr {$high + $cap}]
row::bar [expr {$c_ci1 - $cap}] [expr {$c_ci2 + $cap}] $low
row::bar [expr {$c_foot1 - $cap}] [expr {$c_foot2 + $cap}] $high

# nodes; FOOT down to its bus
row::node $x_clkn $clock_n $clock_p
row::diff_contacts n $x_vss1 {*}[row::n_span $clock_n] 0 {}
row::diff_contacts p $x_vss1 {*}[row::p_span $precharge_p] {} 3.78
row::diff_contacts p $x_foot1 {*}[row::p_span $precharge_p] {} 3.78
row::diff_contacts n $x_vss2 {*}[row::n_span $foot_n] 0 {}
foreach x [list $x_foot1 $x_foot2] {
    row::diff_contacts n $x {*}[row::n_span $carry_in_n] [expr {$foot_level - 0.105}] {}
    row::via $x $foot_level
}
row::node $x_ni $carry_in_n $precharge_p

# CLKN to the foot bar and up to the clock level
row::gate_contact $c_foot1 $high
row::track $high [expr {$x_clkn - 0.08}] [expr {$c_foot1 + 0.13}]
row::via $x_vss1 $high
set clock_start $x_vss1

# CLK and CI pins
row::gate_contact [expr {$c_clk + $beside}] $riser_pad vertical
row::riser CLK [expr {$c_clk + $beside}] $riser_low $riser_high
set start [expr {$x_vss2 + $pitch}]
set ci_pad [expr {$c_ci2 + $beside}]
row::gate_contact $ci_pad $low vertical
row::input CI $low [expr {$ci_pad - 0.08}] [expr {$start - 0.26}]

# bit slices
set previous $x_ni
foreach bit {0 1 2 3} width $chain_n p_pin $propagate g_pin $generate {
    set x0 $start
    set c_p [expr {$x0 + $half}]
    set x1 [expr {$c_p + $half}]
    set c_pn [expr {$x1 + $half}]
    set x2 [expr {$c_pn + $half}]
    set c_g [expr {$x2 + $half}]
    set x3 [expr {$c_g + $half}]
    set x4 [expr {$x3 + $pitch}]
    set c_t [expr {$x4 + $half}]
    set x5 [expr {$c_t + $half}]
    set c_pulldown [expr {$x5 + $half}]
    set c_keeper [expr {$x5 + $reach + $keeper_l / 2.0}]
    set x6n [expr {$c_pulldown + $half}]
    set x6p [expr {$c_keeper + $keeper_l / 2.0 + $reach}]
    set x7n [expr {$x6n + $pitch}]
    set c_n [expr {max($x7n, $x6p) + $half}]
    set x8 [expr {$c_n + $half}]

    # diffusion
    row::run n [expr {$x0 - $edge}] [expr {$x3 + $edge}] [list $c_p $gating_n $c_pn $gating_n $c_g $gating_n]
    row::run p [expr {$x0 - $edge}] [expr {$x3 + $edge}] [list $c_p $gating_p $c_pn $gating_p $c_g $gating_p]
    row::run n [expr {$x4 - $edge}] [expr {$x6n + $edge}] [list $c_t $width $c_pulldown $width]
    row::run n [expr {$x7n - $edge}] [expr {$x8 + $edge}] [list $c_n $output_n]
    row::run p [expr {$x4 - $edge}] [expr {$x5 + $edge}] [list $c_t $precharge_p]
    row::neck p [expr {$x5 + $edge}] [expr {$x6p - $edge}] $keeper_p
    row::run p [expr {$x6p - $edge}] [expr {$x8 + $edge}] [list $c_n $output_p]

    # gates
    row::column $c_p $gating_n $gating_p
    row::column $c_pn $gating_n $gating_p
    row::column $c_g $gating_n $gating_p
    row::cut $c_t $width $precharge_p [expr {$middle + $pad}] [expr {$high - $pad}]
    row::n_half $c_pulldown $width [expr {$low + $pad}]
    row::p_half $c_keeper $keeper_p [expr {$high - $pad}] $keeper_l
    row::column $c_n $output_n $output_p

    # supply nodes
    foreach x [list $x1 $x3] {
        row::diff_contacts n $x {*}[row::n_span $gating_n] 0 {}
    }
    row::diff_contacts p $x1 {*}[row::p_span $gating_p] {} 3.78
    row::diff_contacts p $x4 {*}[row::p_span $precharge_p] {} 3.78
    row::diff_contacts p $x6p {*}[row::p_span $precharge_p] {} 3.78
    row::diff_contacts n $x7n {*}[row::n_span $output_n] 0 {}

    # PN to its NOR gate over H; P stands beside the supply node below it
    row::node $x0 $gating_n $gating_p
    row::gate_contact $c_pn $high
    row::track $high [expr {$x0 - 0.08}] [expr {$c_pn + 0.13}]
    row::gate_contact [expr {$c_p + $beside}] $riser_pad vertical
    row::riser $p_pin [expr {$c_p + $beside}] $riser_low $riser_high

    # T: NMOS drain up and PMOS drain down to M, on to the pass gate
    row::diff_contacts n $x2 {*}[row::n_span $gating_n] {} [expr {$middle + 0.105}] 0.08
    row::diff_contacts p $x3 {*}[row::p_span $gating_p] [expr {$middle - 0.105}] {} 0.08
    row::gate_contact $c_t $middle
    row::track $middle [expr {$x2 - 0.08}] [expr {$c_t + 0.13}]

    # G pin on L from the NOR gate to the pull-down
    set g_pad [expr {$c_g + $beside + 0.02}]
    row::gate_contact $g_pad $low
    row::gate_contact $c_pulldown $low
    row::input $g_pin $low [expr {$g_pad - 0.13}] [expr {$c_pulldown + 0.13}]

    # carry node: the link from the previous node, then Metal2 up from the
    # NMOS row to M, where it turns to its inverter, and on to the PMOS row
    foreach x [list $x4 $x5] {
        row::diff_contacts n $x [expr {max($carry_floor, [lindex [row::n_span $width] 0])}] \
            [lindex [row::n_span $width] 1] $link_level {}
    }
    row::via $previous $link_level vertical horizontal
    row::via $x4 $link_level vertical horizontal
    row::metal2 [expr {$previous - 0.1}] [expr {$link_level - 0.1}] [expr {$x4 + 0.1}] [expr {$link_level + 0.1}]
    # the PMOS strap runs on up for Metal1 area
    row::diff_contacts p $x5 {*}[row::p_span $precharge_p] {} 3.10
    set p_via [expr {[lindex [row::p_span $precharge_p] 0] + $precharge_p / 2.0}]
    row::via $x5 $link_level vertical horizontal
    row::via $x5 $p_via vertical
    row::metal2 [expr {$x5 - 0.1}] [expr {$link_level - 0.1}] [expr {$x5 + 0.1}] $middle
    row::metal2 [expr {$x5 - 0.1}] $middle [expr {$x5 + 0.1}] [expr {$p_via + 0.145}]
    set n_pad [expr {$c_n - 0.10}]
    set n_via [expr {$n_pad - 0.125}]
    row::track2 $middle [expr {$x5 - 0.1}] [expr {$n_via + 0.145}]
    row::via $n_via $middle vertical
    row::gate_contact $n_pad $middle vertical
    row::track $middle [expr {$x5 + 0.60}] [expr {$n_pad + 0.08}]

    # precharge gate from the clock level; the drop keeps M2.b from the
    # node's Metal2 and lands left of the gate
    set clock_drop [expr {$x5 - 0.455}]
    row::gate_contact [expr {$c_t - $beside}] $high
    row::via $clock_drop $high
    row::track $high [expr {$x3 + 0.26}] [expr {$c_t - $beside + 0.13}]
    row::metal2 [expr {$clock_drop - 0.1}] [expr {$high - 0.145}] [expr {$clock_drop + 0.1}] [expr {$clock_level + 0.1}]

    # FOOT down to its bus
    row::diff_contacts n $x6n {*}[row::n_span $width] [expr {$foot_level - 0.105}] {}
    row::via $x6n $foot_level

    # CO to the keeper over H, and the output
    row::gate_contact $c_keeper $high
    row::track $high [expr {$c_keeper - 0.13}] $x8
    row::output CO$bit $x8 0.025 $output_n $output_p

    set previous $x5
    set foot_end $x6n
    set clock_end $clock_drop
    set start [expr {$x8 + $pitch}]
}

# FOOT and CLKN buses
row::track2 $foot_level [expr {$x_foot1 - 0.145}] [expr {$foot_end + 0.145}]
row::metal2 [expr {$clock_start - 0.1}] [expr {$high - 0.145}] [expr {$clock_start + 0.1}] [expr {$clock_level + 0.1}]
row::track2 $clock_level [expr {$clock_start - 0.1}] [expr {$clock_end + 0.1}]
