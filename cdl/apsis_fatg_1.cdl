.SUBCKT apsis_fatg_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* The slide's sum and carry come straight from transmission-gate multiplexers; here each multiplexer selects the complement (SN, CON) and an inverter drives the pin, because a pass gate on a pin would give it a drive that depends on another input and put eight gates in series in a chain.
* A, B and CI drive only gates, so no pin drives a channel and every multiplexer input is a restoring node; the carry takes AN wherever P is low, where A equals B.
* Carry inverter and transmission gates are the point of bench/sizing.tcl for apsis_fatg_1, ranked by the 8-bit ripple from bit 0's A (1899 ps and 16.8 fJ per edge at ss in the run of 2026-12-22); every internal node was within 0.0003% of a rail at the end of each step at ss, P and PN among them, so no node has a reduced swing.
* At that point's select inverters (0.30/0.42 um) and output inverters (0.42/0.62 um) the routed adder_fatg missed setup at ss by 0.183 ns, bit 0's A to CO taking 657 ps through A, AN, P and PN, so both take the widest pair the rows hold (0.50/0.65 um) and the path then met setup by 0.022 ns; the CIB inverter stays at the minimum to keep the carry node CIN light.
* select inverters
MN0 AN A VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MN1 AA AN VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MN2 BN B VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MN4 PN P VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP0 AN A VDD VDD sg13_lv_pmos w=650.00n l=130.00n ng=1
MP1 AA AN VDD VDD sg13_lv_pmos w=650.00n l=130.00n ng=1
MP2 BN B VDD VDD sg13_lv_pmos w=650.00n l=130.00n ng=1
MP4 PN P VDD VDD sg13_lv_pmos w=650.00n l=130.00n ng=1
* CIB inverter
MN3 CIB CIN VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP3 CIB CIN VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
* carry inverter
MN5 CIN CI VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP5 CIN CI VDD VDD sg13_lv_pmos w=650.00n l=130.00n ng=1
* transmission gates
MN6 P B AN VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP6 P BN AN VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MN7 P BN AA VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP7 P B AA VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MN8 SN P CIB VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP8 SN PN CIB VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MN9 SN PN CIN VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP9 SN P CIN VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* carry transmission gates
MN10 CON P CIN VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP10 CON PN CIN VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MN11 CON PN AN VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP11 CON P AN VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* output inverters
MN12 S SN VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MN13 CO CON VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP12 S SN VDD VDD sg13_lv_pmos w=650.00n l=130.00n ng=1
MP13 CO CON VDD VDD sg13_lv_pmos w=650.00n l=130.00n ng=1
.ENDS
