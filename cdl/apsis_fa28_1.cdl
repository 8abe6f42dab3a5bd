.SUBCKT apsis_fa28_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* Widths are the point of bench/sizing.tcl for apsis_fa28_1 with the shortest 8-bit ripple at ss among those within 1% of the lowest delay-energy product (2023 ps and 14.7 fJ per edge in the run of 2026-12-22), and at tt its CI to CO edges are 139 ps rising and 147 ps falling.
* The point of the lowest product itself (0.30/0.58 um carry devices, 2149 ps) missed setup at ss in the routed block by 0.154 ns, and the sum gate stays at the row minimum despite its four series PMOS because only the carry gate sets the ripple delay (Digital Integrated Circuits, Section 7.3.2).
* carry gate
MN0 n2 A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN1 n2 B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN2 CON CI n2 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN3 n1 A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN4 CON B n1 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MP0 p2 A VDD VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
MP1 p2 B VDD VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
MP2 CON CI p2 VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
MP3 p3 A p2 VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
MP4 CON B p3 VDD sg13_lv_pmos w=690.00n l=130.00n ng=1
* sum gate
MN5 m1 A VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN6 m1 B VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN7 m1 CI VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN8 SN CON m1 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN9 m3 B VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN10 m2 A m3 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN11 SN CI m2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP5 q1 A VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP6 q1 B VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP7 q1 CI VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP8 SN CON q1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP9 q2 B q1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP10 q3 A q2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP11 SN CI q3 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* output inverters
MN12 S SN VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN13 CO CON VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MP12 S SN VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
MP13 CO CON VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
.ENDS
