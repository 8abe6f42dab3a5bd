.SUBCKT apsis_case A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* carry gate
MN0 n2 A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN1 n2 B VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
.ENDS
