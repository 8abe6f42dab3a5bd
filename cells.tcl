# cell table of the library, read by char/characterise.tcl, char/liberty.tcl
# and char/verilog.tcl
#
# inputs and outputs are in the schematic's port order. Each timing group is
# one ngspice run: related pin, output, Liberty sense and when (empty: every
# state that makes the output follow the pin). A group with edges {rise} has
# rise tables only, and a cell with a precharge pin is dynamic. A constraint
# holds an input against a related clock pin, with the Liberty timing type
# and the input edges it constrains.

# the full adders share one table: pins, functions and timing groups
set full_adder {
    inputs {A B CI}
    outputs {S CO}
    function {
        S {A^B^CI}
        CO {(A&B)|(CI&(A|B))}
    }
    groups {
        A_S_pos {pin A output S sense positive_unate when {(!B&!CI)|(B&CI)}}
        A_S_neg {pin A output S sense negative_unate when {(B&!CI)|(!B&CI)}}
        B_S_pos {pin B output S sense positive_unate when {(!A&!CI)|(A&CI)}}
        B_S_neg {pin B output S sense negative_unate when {(A&!CI)|(!A&CI)}}
        CI_S_pos {pin CI output S sense positive_unate when {(!A&!B)|(A&B)}}
        CI_S_neg {pin CI output S sense negative_unate when {(A&!B)|(!A&B)}}
        A_CO {pin A output CO sense positive_unate when {}}
        B_CO {pin B output CO sense positive_unate when {}}
        CI_CO {pin CI output CO sense positive_unate when {}}
    }
}

# the inverted-carry pair (Digital Integrated Circuits, Section 7.3.1, Eq. 7.5):
# the even cell gives the carry inverted, and the odd cell takes it so. Their
# carry and sum gates drive the pins through series devices with no
# inverter, so their outputs settle more slowly than an inverter's and each
# cell gives its own settling resistance (kOhm, ns per pF of load).
set full_adder_even [dict create \
    inputs {A B CI} \
    outputs {S CO_N} \
    settle_kohm {tt 60 ss 100} \
    function {
        S {A^B^CI}
        CO_N {!((A&B)|(CI&(A|B)))}
    } \
    groups [dict merge [dict filter [dict get $full_adder groups] key *_S_*] {
        A_CO_N {pin A output CO_N sense negative_unate when {}}
        B_CO_N {pin B output CO_N sense negative_unate when {}}
        CI_CO_N {pin CI output CO_N sense negative_unate when {}}
    }] \
]

set full_adder_odd {
    inputs {A B CI_N}
    outputs {S CO}
    settle_kohm {tt 200 ss 320}
    function {
        S {A^B^!CI_N}
        CO {(A&B)|(!CI_N&(A|B))}
    }
    groups {
        A_S_pos {pin A output S sense positive_unate when {(!B&CI_N)|(B&!CI_N)}}
        A_S_neg {pin A output S sense negative_unate when {(B&CI_N)|(!B&!CI_N)}}
        B_S_pos {pin B output S sense positive_unate when {(!A&CI_N)|(A&!CI_N)}}
        B_S_neg {pin B output S sense negative_unate when {(A&CI_N)|(!A&!CI_N)}}
        CI_N_S_pos {pin CI_N output S sense positive_unate when {(A&!B)|(!A&B)}}
        CI_N_S_neg {pin CI_N output S sense negative_unate when {(!A&!B)|(A&B)}}
        A_CO {pin A output CO sense positive_unate when {}}
        B_CO {pin B output CO sense positive_unate when {}}
        CI_N_CO {pin CI_N output CO sense negative_unate when {}}
    }
}

# the transmission-gate XOR2 and the half adder, each sum arc split by the
# state of the other pin
set xor2 {
    inputs {A B}
    outputs {X}
    function {
        X {A^B}
    }
    groups {
        A_X_pos {pin A output X sense positive_unate when {!B}}
        A_X_neg {pin A output X sense negative_unate when {B}}
        B_X_pos {pin B output X sense positive_unate when {!A}}
        B_X_neg {pin B output X sense negative_unate when {A}}
    }
}

set half_adder {
    inputs {A B}
    outputs {S CO}
    function {
        S {A^B}
        CO {A&B}
    }
    groups {
        A_S_pos {pin A output S sense positive_unate when {!B}}
        A_S_neg {pin A output S sense negative_unate when {B}}
        B_S_pos {pin B output S sense positive_unate when {!A}}
        B_S_neg {pin B output S sense negative_unate when {A}}
        A_CO {pin A output CO sense positive_unate when {}}
        B_CO {pin B output CO sense positive_unate when {}}
    }
}

# the four-bit Manchester section (Digital Integrated Circuits, Section 7.3.2,
# Fig. 7.11): CO_k = !CLK & (G_k | P_k & C_k-1) with C_-1 = CI. CO falls only
# through CLK, so the data arcs rise from a freshly precharged node, and only
# a falling P, G or CI can corrupt an evaluation.
#
# Its side states are listed, never enumerated: each is the list of inputs
# held high, every other input low, and CLK low for a data arc or a
# constraint. A CLK arc keeps the discharge paths that bound it (the node's
# own G, G0 with P1 to P_k, CI with P0 to P_k), a data arc the shortest and
# longest way its carry arrives. Every state of an arc to CO0 to CO2 is also
# run with the propagates above the output high, because a node then
# discharges the nodes above it through their pass transistors, which made
# CLK to CO0 15% slower at ss in a probe of the schematic.
proc span {name first last} {
    set pins {}
    for {set bit $first} {$bit <= $last} {incr bit} {
        lappend pins $name$bit
    }
    return $pins
}

proc loaded {states bit} {
    set above [span P [expr {$bit + 1}] 3]
    set result {}
    foreach state $states {
        foreach extra [list {} $above] {
            set high [lsort -unique [concat $state $extra]]
            if {$high ni $result} {
                lappend result $high
            }
        }
    }
    return $result
}

set carry CI
set manchester_function {}
set manchester_groups {}
set manchester_constraints {}
for {set bit 0} {$bit < 4} {incr bit} {
    set carry "(G$bit|(P$bit&$carry))"
    dict set manchester_function CO$bit "!CLK&$carry"

    set paths [list [list G$bit] [concat G0 [span P 1 $bit]] [concat CI [span P 0 $bit]]]
    dict set manchester_groups CLK_CO$bit [list pin CLK output CO$bit sense negative_unate when {} \
        states [loaded $paths $bit]]
    dict set manchester_groups CI_CO$bit [list pin CI output CO$bit sense positive_unate when {} edges {rise} \
        states [loaded [list [span P 0 $bit]] $bit]]
    for {set below 0} {$below <= $bit} {incr below} {
        set through [span P [expr {$below + 1}] $bit]
        if {$below == 0} {
            set arrivals {CI}
        } else {
            set arrivals [list [concat CI [span P 0 [expr {$below - 1}]]] [list G[expr {$below - 1}]]]
        }
        set states [lmap arrival $arrivals {concat $arrival $through}]
        dict set manchester_groups P${below}_CO$bit [list pin P$below output CO$bit sense positive_unate when {} \
            edges {rise} states [loaded $states $bit]]
        set states [list $through [concat [span P 0 $below] $through]]
        dict set manchester_groups G${below}_CO$bit [list pin G$below output CO$bit sense positive_unate when {} \
            edges {rise} states [loaded $states $bit]]
    }
}

# each constraint in the state where its pin, still high, discharges a node
# fastest; every CO that must stay low is watched
dict set manchester_constraints CI_setup {pin CI related CLK type setup_falling edges {fall} states {{P0}}}
dict set manchester_constraints P0_setup {pin P0 related CLK type setup_falling edges {fall} states {{CI}}}
for {set bit 1} {$bit < 4} {incr bit} {
    dict set manchester_constraints P${bit}_setup [list pin P$bit related CLK type setup_falling edges {fall} \
        states [list [list G[expr {$bit - 1}]]]]
}
for {set bit 0} {$bit < 4} {incr bit} {
    dict set manchester_constraints G${bit}_setup [list pin G$bit related CLK type setup_falling edges {fall} \
        states {{}}]
}
# CLK to CO3 on the whole chain takes about 0.8 ns at ss before the output
# moves, so the section's windows get a longer margin
set manchester [dict create \
    inputs {CLK CI P0 P1 P2 P3 G0 G1 G2 G3} \
    outputs {CO0 CO1 CO2 CO3} \
    precharge CLK \
    margin_ns {tt 1.0 ss 1.6} \
    function $manchester_function \
    groups $manchester_groups \
    constraints $manchester_constraints \
]

set cells [dict create \
    apsis_fa28_1 $full_adder \
    apsis_famir_1 $full_adder \
    apsis_fatg_1 $full_adder \
    apsis_faeven_1 $full_adder_even \
    apsis_faodd_1 $full_adder_odd \
    apsis_xor2tg_1 $xor2 \
    apsis_ha_1 $half_adder \
    apsis_mcc4_1 $manchester \
]
