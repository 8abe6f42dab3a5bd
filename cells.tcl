# cell table of the library, read by char/characterise.tcl, char/liberty.tcl
# and char/verilog.tcl
#
# inputs and outputs are in the schematic's port order. Each timing group is
# one ngspice run: related pin, output, Liberty sense and when (empty: every
# state that makes the output follow the pin). A group with edges {rise} has
# rise tables only, and a cell with a precharge pin is dynamic.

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

set cells [dict create \
    apsis_fa28_1 $full_adder \
    apsis_famir_1 $full_adder \
    apsis_fatg_1 $full_adder \
    apsis_faeven_1 $full_adder_even \
    apsis_faodd_1 $full_adder_odd \
]
