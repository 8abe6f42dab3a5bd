.SUBCKT apsis_case A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* carry gate
MN0 CON A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MP0 CON A VDD VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
* sum gate
MN1 SN B VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP1 SN B VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
.ENDS
