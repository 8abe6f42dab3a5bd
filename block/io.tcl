# the operands enter on the left edge bit by bit, and each adder's sum leaves
# on the right edge in bit order, so that the bits of a chain are placed in
# order between them
set operands {ci}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend operands "a\[$bit\]" "b\[$bit\]"
}
set_io_pin_constraint -region left:* -pin_names $operands -group -order

foreach adder {famir fa28 fatg fapair kit synth} {
    set sums {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend sums "s_$adder\[$bit\]"
    }
    lappend sums co_$adder
    set_io_pin_constraint -region right:* -pin_names $sums -group -order
}
