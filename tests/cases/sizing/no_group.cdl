.SUBCKT apsis_case A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN0 n2 A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
* carry gate
MP0 p2 A VDD VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
.ENDS
