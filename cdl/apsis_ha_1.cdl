.SUBCKT apsis_ha_1 A B S CO VDD VSS
*.PININFO A:I B:I S:O CO:O VDD:B VSS:B
* N = !(A B) in a NAND gate, CO = A B from N in an inverter, XN = !((A + B) N) in an OAI gate and S = A xor B from XN in an inverter; A and B drive only gates, and S and CO are each driven by their own inverter from an inner node, so neither output's delay depends on the other's load.
* The half adder takes this static form, not the transmission-gate XOR of apsis_xor2tg_1 with a carry gate beside it: that form needs 16 devices with three diffusion ends that no neighbour can share (BN, the sum pin and the carry gate's mixed column), so two diffusion breaks and, by the pitches of layout/row.tcl, 12 sites (an estimate: that form was not drawn), whose bounding box would miss area_apsis_ha_1 (27.22 um2); this one needs 14 devices in three runs and 11 sites.
* Widths are the point of bench/sizing.tcl for apsis_ha_1 that is fastest of those whose delay times energy at ss lies within 1% of the least, the delay being the slower of S and CO over all eight pin edges with 5 fF on each output (272 ps to S, 175 ps to CO and 11.0 fJ per edge at ss in the run of 2026-12-23; 177 ps and 116 ps at tt).
* The NAND gate takes the widest NMOS the rows hold, because N lies on both outputs' paths and its NMOS are in series; the OAI gate stays at the row minimum, and each output inverter at 0.42/0.62 um keeps the pin above half the drive of sg13g2_inv_1.
* NAND gate
MN0 m1 A VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MN1 N B m1 VSS sg13_lv_nmos w=500.00n l=130.00n ng=1
MP0 N A VDD VDD sg13_lv_pmos w=500.00n l=130.00n ng=1
MP1 N B VDD VDD sg13_lv_pmos w=500.00n l=130.00n ng=1
* carry inverter
MN2 CO N VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MP2 CO N VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
* OAI gate
MN3 XN N m2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN4 m2 A VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN5 m2 B VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP3 XN N VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP4 m3 A VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP5 XN B m3 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
* sum inverter
MN6 S XN VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MP6 S XN VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
.ENDS
