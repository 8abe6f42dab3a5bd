# even cell of the inverted-carry pair: the mirror core with no carry
# inverter, so CON is the pin CO_N on T1, and g13 inverts SN to S

source [file join [file dirname [info script]] mirror.tcl]

row::begin apsis_faeven_1 16

# device widths (um), from the schematic
set carry_n 0.52
set carry_p 0.69
set sum_n 0.30
set sum_p 0.30
set inverter_n 0.42
set inverter_p 0.62

mirror::rows
set t1 $mirror::t1

set core [mirror::core 0.295 [list $carry_n $carry_p $sum_n $sum_p $inverter_n $inverter_p]]
set c [dict get $core c]
set g13 [dict get $core g13]

# SN to the sum inverter on T1
row::gate_contact [expr {$g13 - 0.115}] $t1
set sn [lindex [dict get $core node] 9]
row::track $t1 [expr {$sn - 0.03}] [expr {$g13 - 0.115}] 0.16

# pins
row::input A $mirror::t2 [expr {[lindex $c 0] - 0.13}] [expr {[lindex $c 10] + 0.13}]
row::input B $mirror::t3 [expr {[lindex $c 1] - 0.13}] [expr {[lindex $c 11] + 0.13}]
row::input CI $mirror::t4 [expr {[lindex $c 2] - 0.13}] [expr {[lindex $c 9] + 0.13}]
set co_n_start [expr {[lindex [dict get $core node] 0] - 0.105}]
row::output_track CO_N $t1 $co_n_start [expr {[lindex $c 8] - 0.115}]
row::output S [dict get $core out] 0.025 $inverter_n $inverter_p
