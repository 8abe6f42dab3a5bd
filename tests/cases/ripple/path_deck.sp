* two-cell path of adder_famir in the form that write_path_spice writes, for tests/ripple.test
.include "models.sp"
.include "path_deck.subckt"
.tran 1e-13 4e-09

.print tran v(clk) v(u_famir_in.flop\[0\].ff/Q) v(u_famir.fa0/A) v(u_famir.fa0/CO) v(u_famir.fa1/CI) v(u_famir.fa1/S)

**************
* Input source
**************

v1 clk 0 pwl(
+0.000e+00 0.000e+00
+2.845e-10 0.000e+00
+3.155e-10 1.200e+00
+4.000e-09 1.200e+00
+)

*****************
* Stage instances
*****************

xstage1 clk u_famir_in.flop\[0\].ff/CLK stage1
xstage2 u_famir_in.flop\[0\].ff/CLK u_famir_in.flop\[0\].ff/Q u_famir.fa0/A stage2
xstage3 u_famir.fa0/A u_famir.fa0/CO u_famir.fa1/CI stage3
xstage4 u_famir.fa1/CI u_famir.fa1/S u_famir_out.flop\[1\].ff/D stage4

***************
* Stage subckts
***************

.subckt stage1 clk u_famir_in.flop\[0\].ff/CLK
* Net clk
R1 clk u_famir_in.flop\[0\].ff/CLK 4.201e+01
C1 clk 0 2.171e-15
.ends

.subckt stage2 u_famir_in.flop\[0\].ff/CLK u_famir_in.flop\[0\].ff/Q u_famir.fa0/A
* Gate u_famir_in.flop\[0\].ff CLK -> Q
xu_famir_in.flop\[0\].ff u_famir_in.flop\[0\].ff/Q u_famir_in.flop\[0\].ff/Q_N u_famir_in.flop\[0\].ff/CLK u_famir_in.flop\[0\].ff/D u_famir_in.flop\[0\].ff/RESET_B u_famir_in.flop\[0\].ff/VDD u_famir_in.flop\[0\].ff/VSS sg13g2_dfrbp_1
v1 u_famir_in.flop\[0\].ff/D 0 0.000
v2 u_famir_in.flop\[0\].ff/RESET_B 0 0.000
v3 u_famir_in.flop\[0\].ff/VDD 0 1.200
v4 u_famir_in.flop\[0\].ff/VSS 0 0.000

* Load pins
* Net a_famir\[0\]
R1 u_famir_in.flop\[0\].ff/Q u_famir.fa0/A 4.502e+01
C1 u_famir_in.flop\[0\].ff/Q 0 9.674e-16
.ends

.subckt stage3 u_famir.fa0/A u_famir.fa0/CO u_famir.fa1/CI
* Gate u_famir.fa0 A -> CO
xu_famir.fa0 u_famir.fa0/A u_famir.fa0/B u_famir.fa0/CI u_famir.fa0/S u_famir.fa0/CO u_famir.fa0/VDD u_famir.fa0/VSS apsis_famir_1
v1 u_famir.fa0/B 0 1.200
v2 u_famir.fa0/CI 0 0.000
v3 u_famir.fa0/VDD 0 1.200
v4 u_famir.fa0/VSS 0 0.000

* Load pins
* Net u_famir.c1
R1 u_famir.fa0/CO u_famir.fa1/CI 4.847e+01
C1 u_famir.fa0/CO 0 1.093e-15
.ends

.subckt stage4 u_famir.fa1/CI u_famir.fa1/S u_famir_out.flop\[1\].ff/D
* Gate u_famir.fa1 CI -> S
xu_famir.fa1 u_famir.fa1/A u_famir.fa1/B u_famir.fa1/CI u_famir.fa1/S u_famir.fa1/CO u_famir.fa1/VDD u_famir.fa1/VSS apsis_famir_1
v1 u_famir.fa1/A 0 0.000
v2 u_famir.fa1/B 0 0.000
v3 u_famir.fa1/VDD 0 1.200
v4 u_famir.fa1/VSS 0 0.000

* Load pins
* Net sum_famir\[1\]
R1 u_famir.fa1/S u_famir_out.flop\[1\].ff/D 4.556e+01
C1 u_famir.fa1/S 0 5.396e-16
.ends

.end
