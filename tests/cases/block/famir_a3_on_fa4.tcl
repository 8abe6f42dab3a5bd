# This is a deliberate test bug: pin A of bit 4 of adder_famir is moved from
# a_famir[4] to a_famir[3] in a copy of the routed database, so that the
# register of a[3] drives two bits and the register of a[4] drives none.
read_db $::env(PLANTED_FROM)
set block [ord::get_db_block]
set inst [$block findInst u_famir.fa4]

# the database refuses to disconnect a pin of a dont_touch instance
$inst setDoNotTouch false
set iterm [$inst findITerm A]
$iterm disconnect
$iterm connect [$block findNet {a_famir\[3\]}]
write_db $::env(PLANTED_TO)
