.SUBCKT apsis_mcc4_1 CLK CI P0 P1 P2 P3 G0 G1 G2 G3 CO0 CO1 CO2 CO3 VDD VSS
*.PININFO CLK:I CI:I P0:I P1:I P2:I P3:I G0:I G1:I G2:I G3:I CO0:O CO1:O CO2:O CO3:O VDD:B VSS:B
* The chain is sized from a 0.30 um device at carry node 3 by k = 1.4 (Digital Integrated Circuits, Section 7.3.2, Example 7.4): the pass transistor and G pull-down of bit b are 0.30 k^(3-b) um, the CI pull-down k^4 and the foot k^5, and the two widest are split into two equal devices.
* k = 1.4 is the largest factor whose steps of 0.1 each cut the Elmore delay from CI to carry node 3 by at least twice the share they add to the section's device width (tclsh bench/manchester.tcl model, run of 2026-12-23): 1.3 to 1.4 cuts 14.2% for 6.4% more width, 1.4 to 1.5 only 12.3% for 7.3%; the keeper, output inverters and clock inverter do not scale, so the gain is larger than the text's.
* Each pass transistor is driven by T_k = P_k & !G_k (an inverter and a NOR2), so that with P_k = G_k = 1 the G pull-down does not discharge the node below through it; the inputs drive only gates.
* The chain's input node NI is precharged too, so that P0 rising during evaluation finds it high; in a probe without that PMOS at ss node 0 fell to 1.016 V, against 1.079 V with it, when P0 rose after a cycle with CI high.
* The keeper is one 0.15/0.50 um PMOS: in probes at ss a stacked pair of 0.15/0.13 um devices slowed CI to CO3 from 486 ps without keeper to 719 ps, and this one to 609 ps, and no node fell measurably in 1.8 ns of evaluation at 125 C without any keeper.
* In probes, output inverters with 0.84 or 1.12 um PMOS slowed CI to CO3 at ss to 625 and 657 ps into the bench's 5 fF, because their gates load the carry nodes.
* clock inverter
MN0 CLKN CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MP0 CLKN CLK VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
* evaluation foot
MN1 FOOT CLKN VSS VSS sg13_lv_nmos w=810.00n l=130.00n ng=1
MN2 FOOT CLKN VSS VSS sg13_lv_nmos w=810.00n l=130.00n ng=1
* carry-in pull-down
MN3 NI CI FOOT VSS sg13_lv_nmos w=580.00n l=130.00n ng=1
MN4 NI CI FOOT VSS sg13_lv_nmos w=580.00n l=130.00n ng=1
* pass transistors
MN5 N0 T0 NI VSS sg13_lv_nmos w=820.00n l=130.00n ng=1
MN6 N1 T1 N0 VSS sg13_lv_nmos w=590.00n l=130.00n ng=1
MN7 N2 T2 N1 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN8 N3 T3 N2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* generate pull-downs
MN9 N0 G0 FOOT VSS sg13_lv_nmos w=820.00n l=130.00n ng=1
MN10 N1 G1 FOOT VSS sg13_lv_nmos w=590.00n l=130.00n ng=1
MN11 N2 G2 FOOT VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN12 N3 G3 FOOT VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* precharge
MP1 NI CLKN VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP2 N0 CLKN VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP3 N1 CLKN VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP4 N2 CLKN VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP5 N3 CLKN VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* keepers
MP30 N0 CO0 VDD VDD sg13_lv_pmos w=150.00n l=500.00n ng=1
MP31 N1 CO1 VDD VDD sg13_lv_pmos w=150.00n l=500.00n ng=1
MP32 N2 CO2 VDD VDD sg13_lv_pmos w=150.00n l=500.00n ng=1
MP33 N3 CO3 VDD VDD sg13_lv_pmos w=150.00n l=500.00n ng=1
* propagate gating
MN13 PN0 P0 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP14 PN0 P0 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MN14 PN1 P1 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP15 PN1 P1 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MN15 PN2 P2 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP16 PN2 P2 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MN16 PN3 P3 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP17 PN3 P3 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MN17 T0 PN0 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN18 T0 G0 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP18 Q0 PN0 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP19 T0 G0 Q0 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MN19 T1 PN1 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN20 T1 G1 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP20 Q1 PN1 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP21 T1 G1 Q1 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MN21 T2 PN2 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN22 T2 G2 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP22 Q2 PN2 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP23 T2 G2 Q2 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MN23 T3 PN3 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN24 T3 G3 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP24 Q3 PN3 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MP25 T3 G3 Q3 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
* output inverters
MN25 CO0 N0 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP26 CO0 N0 VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
MN26 CO1 N1 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP27 CO1 N1 VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
MN27 CO2 N2 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP28 CO2 N2 VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
MN28 CO3 N3 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MP29 CO3 N3 VDD VDD sg13_lv_pmos w=620.00n l=130.00n ng=1
.ENDS
