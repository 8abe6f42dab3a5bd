.SUBCKT apsis_fatg_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* transmission gates
MN6 P B AN VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MP6 P BN AN VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
.ENDS
