# mirror adder, Digital Integrated Circuits, Section 7.3.2 (Fig. 7.7), with
# its output inverters: CON drives the CO inverter on its own strip at the
# left, and g13 of the mirror core inverts SN. T1 carries CON (left) and SN
# (right) to the inverters.

source [file join [file dirname [info script]] mirror.tcl]

row::begin apsis_famir_1 18

# device widths (um), from the schematic
set carry_n 0.42
set carry_p 0.69
set sum_n 0.30
set sum_p 0.30
set inverter_n 0.42
set inverter_p 0.62

mirror::rows
set t1 $mirror::t1

lassign [mirror::inverter 0.295 $inverter_n $inverter_p] g14 co_node - strip_end
set core [mirror::core [expr {$strip_end + [row::rule Act_b]}] \
    [list $carry_n $carry_p $sum_n $sum_p $inverter_n $inverter_p]]
set c [dict get $core c]
set g13 [dict get $core g13]

# inverter inputs on T1, beside their columns
row::gate_contact [expr {$g13 - 0.115}] $t1
row::gate_contact [expr {$g14 + 0.115}] $t1
row::track $t1 [expr {$g14 + 0.115}] [expr {[lindex $c 8] - 0.115}] 0.16
set sn [lindex [dict get $core node] 9]
row::track $t1 [expr {$sn - 0.03}] [expr {$g13 - 0.115}] 0.16

# pins
row::input A $mirror::t2 [expr {[lindex $c 0] - 0.13}] [expr {[lindex $c 10] + 0.13}]
row::input B $mirror::t3 [expr {[lindex $c 1] - 0.13}] [expr {[lindex $c 11] + 0.13}]
row::input CI $mirror::t4 [expr {[lindex $c 2] - 0.13}] [expr {[lindex $c 9] + 0.13}]

# outputs, narrowed between the rows away from the inverter's gate contact
row::output CO $co_node -0.025 $inverter_n $inverter_p
row::output S [dict get $core out] 0.025 $inverter_n $inverter_p
