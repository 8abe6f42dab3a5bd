.SUBCKT apsis_xor2tg_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
* The slide's XOR passes its inputs through transmission gates; here an inverter on each pin gives AN and BN, a second inverter gives AA from AN, the gates pass AN or AA to XN under B and BN, and an inverter drives X from XN, so A and B drive only gates and no pass gate drives the pin.
* Widths are the point of bench/sizing.tcl for apsis_xor2tg_1 that is fastest of those whose delay times energy at ss lies within 1% of the least, the delay being the slowest of the eight pin edges to X with 5 fF on X (248 ps from A, 200 ps from B and 9.5 fJ per edge at ss in the run of 2026-12-23; 160 ps and 131 ps at tt).
* A reaches XN through two inverters and B through one, so the input inverters take the widest devices the rows hold (0.50/0.65 um) and the AA inverter the next step; the transmission gates stay at the row minimum, because a wider gate loads AN, AA and XN more than it speeds them, and the output inverter at 0.42/0.62 um keeps X above half the drive of sg13g2_inv_1.
* input inverters
MN0 AN A VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MN1 BN B VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP0 AN A VDD VDD sg13_lv_pmos w=650.00n l=130.00n ng=1
MP1 BN B VDD VDD sg13_lv_pmos w=650.00n l=130.00n ng=1
* AA inverter
MN2 AA AN VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MP2 AA AN VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
* transmission gates
MN3 XN BN AN VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP3 XN B AN VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MN4 XN B AA VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP4 XN BN AA VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* output inverter
MN5 X XN VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MP5 X XN VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
.ENDS
