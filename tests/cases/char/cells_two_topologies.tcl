# two topologies, the mirror adder at two drives

set adder {inputs {A B CI} outputs {S CO} function {S {A^B^CI} CO {(A&B)|(CI&(A|B))}}
    groups {CI_CO {pin CI output CO sense positive_unate when {}}}}

set cells [dict create apsis_famir_1 $adder apsis_famir_2 $adder apsis_fa28_1 $adder]
