.SUBCKT apsis_faeven_1 A B CI S CO_N VDD VSS
*.PININFO A:I B:I CI:I S:O CO_N:O VDD:B VSS:B
* case of tests/sizing.test: the even cell as drawn, beside an odd cell whose carry NMOS differs
* carry gate
MN0 n2 A VSS VSS sg13_lv_nmos w=520.00n l=130.00n ng=1
MN1 n2 B VSS VSS sg13_lv_nmos w=520.00n l=130.00n ng=1
MN2 CO_N CI n2 VSS sg13_lv_nmos w=520.00n l=130.00n ng=1
MN3 n1 A VSS VSS sg13_lv_nmos w=520.00n l=130.00n ng=1
MN4 CO_N B n1 VSS sg13_lv_nmos w=520.00n l=130.00n ng=1
MP0 p2 A VDD VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
MP1 p2 B VDD VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
MP2 CO_N CI p2 VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
MP3 p1 A VDD VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
MP4 CO_N B p1 VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
* sum gate
MN5 m1 A VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN6 m1 B VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN7 m1 CI VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN8 SN CO_N m1 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN9 m3 B VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN10 m2 A m3 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN11 SN CI m2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP5 q1 A VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP6 q1 B VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP7 q1 CI VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP8 SN CO_N q1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP9 q3 B VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP10 q2 A q3 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP11 SN CI q2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* sum inverter
MN12 S SN VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MP12 S SN VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
.ENDS
