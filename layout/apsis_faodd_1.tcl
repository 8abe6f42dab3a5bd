# odd cell of the inverted-carry pair: an A inverter on its own strip at the
# left and the B inverter at g13 feed AN on T2 and BN on T3 to the mirror
# core, whose CON and SN nodes are the pins CO and S on T1. The A and B pins
# lie on T4, left and right of CI_N.

source [file join [file dirname [info script]] mirror.tcl]

row::begin apsis_faodd_1 18

# device widths (um), from the schematic
set input_n 0.42
set input_p 0.62
set carry_n 0.52
set carry_p 0.69
set sum_n 0.30
set sum_p 0.42

mirror::rows
set t1 $mirror::t1
set t4 $mirror::t4

lassign [mirror::inverter 0.295 $input_n $input_p] g14 an - strip_end
set core [mirror::core [expr {$strip_end + [row::rule Act_b]}] \
    [list $carry_n $carry_p $sum_n $sum_p $input_n $input_p]]
set c [dict get $core c]
set g13 [dict get $core g13]
set bn [dict get $core out]
set sn [lindex [dict get $core node] 9]

# AN on T2 and BN on T3 from the inverters' drains; BN crosses to the PMOS
# row on Metal2, which leaves T4 free for the B gate contact
row::node $an $input_n $input_p
set strap [expr {[row::rule Cnt_a] / 2.0}]
row::track $mirror::t2 $an [expr {[lindex $c 10] + 0.13}]
row::diff_contacts n $bn {*}[row::n_span $input_n] {} $mirror::t3
row::diff_contacts p $bn {*}[row::p_span $input_p] {} [expr {$mirror::p_via + 0.145}]
row::crossing $bn $mirror::t3 $mirror::p_via
row::track $mirror::t3 [expr {[lindex $c 1] - 0.13}] $bn

# pins; the A gate contact sits beside its column, away from the AN strap
set clear [expr {$strap + [row::rule M1_b]}]
row::gate_contact [expr {$g14 + 0.115}] $t4
row::gate_contact [expr {$g13 + 0.115}] $t4
row::input A $t4 [expr {$an + $clear}] [expr {[lindex $c 2] - 0.13 - [row::rule M1_b]}]
row::input CI_N $t4 [expr {[lindex $c 2] - 0.13}] [expr {[lindex $c 9] + 0.13}]
row::input B $t4 [expr {[lindex $c 9] + 0.13 + [row::rule M1_b]}] [expr {$g13 + 0.245}]
row::output_track CO $t1 [expr {$an + $clear}] [expr {[lindex $c 8] - 0.115}]
row::track $t1 [expr {$sn - 0.03}] [expr {$sn + 0.20}] 0.16
set s_end [expr {$bn - [row::rule Cnt_a] / 2.0 - [row::rule M1_c1] - [row::rule M1_b]}]
row::output_track S $t1 [expr {$sn + 0.20}] $s_end
