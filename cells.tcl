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

set cells [dict create \
    apsis_fa28_1 $full_adder \
    apsis_famir_1 $full_adder \
    apsis_fatg_1 $full_adder \
]
