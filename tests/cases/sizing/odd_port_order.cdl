.SUBCKT apsis_faodd_1 A B CI_N CO S VDD VSS
*.PININFO A:I B:I CI_N:I S:O CO:O VDD:B VSS:B
* case of tests/sizing.test: the odd cell with S and CO in the wrong port order
* input inverters
MN12 AN A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN13 BN B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MP12 AN A VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
MP13 BN B VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
* carry gate
MN0 n2 AN VSS VSS sg13_lv_nmos w=520.00n l=130.00n ng=1
MN1 n2 BN VSS VSS sg13_lv_nmos w=520.00n l=130.00n ng=1
MN2 CO CI_N n2 VSS sg13_lv_nmos w=520.00n l=130.00n ng=1
MN3 n1 AN VSS VSS sg13_lv_nmos w=520.00n l=130.00n ng=1
MN4 CO BN n1 VSS sg13_lv_nmos w=520.00n l=130.00n ng=1
MP0 p2 AN VDD VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
MP1 p2 BN VDD VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
MP2 CO CI_N p2 VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
MP3 p1 AN VDD VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
MP4 CO BN p1 VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
* sum gate
MN5 m1 AN VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN6 m1 BN VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN7 m1 CI_N VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN8 S CO m1 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN9 m3 BN VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN10 m2 AN m3 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN11 S CI_N m2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP5 q1 AN VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP6 q1 BN VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP7 q1 CI_N VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP8 S CO q1 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP9 q3 BN VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP10 q2 AN q3 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP11 S CI_N q2 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
.ENDS
