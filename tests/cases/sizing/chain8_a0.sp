8-bit ripple from bit 0's A, the second simulation of the sizing bench's t_add8 for a cell ranked by A to CO

* cell.sp is written by bench/sizing.tcl (sizing::prepare): the schematic with
* its own widths as the defaults
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.param vdd=1.2

Vdd vdd 0 {vdd}

* A = 00000001, B = 01111111 (msb first), CI low, A0 rises: bit 0 generates,
* bits 1 to 6 propagate and S7 rises (Digital Integrated Circuits, Section
* 7.3.1, Example 7.1); each sum carries 5 fF and each carry 2 fF, as in
* bench/sizing.sp
X0 a0 vdd 0 s0 c1 vdd 0 cell
X1 0 vdd c1 s1 c2 vdd 0 cell
X2 0 vdd c2 s2 c3 vdd 0 cell
X3 0 vdd c3 s3 c4 vdd 0 cell
X4 0 vdd c4 s4 c5 vdd 0 cell
X5 0 vdd c5 s5 c6 vdd 0 cell
X6 0 vdd c6 s6 c7 vdd 0 cell
X7 0 0 c7 s7 c8 vdd 0 cell
Cs0 s0 0 5f
Cs1 s1 0 5f
Cs2 s2 0 5f
Cs3 s3 0 5f
Cs4 s4 0 5f
Cs5 s5 0 5f
Cs6 s6 0 5f
Cs7 s7 0 5f
Cc1 c1 0 2f
Cc2 c2 0 2f
Cc3 c3 0 2f
Cc4 c4 0 2f
Cc5 c5 0 2f
Cc6 c6 0 2f
Cc7 c7 0 2f
Cc8 c8 0 2f

Va0 a0 0 pwl(0 0 1n 0 1.1n {vdd})

.meas tran a0_s7 trig v(a0) val={vdd/2} rise=1 targ v(s7) val={vdd/2} rise=1

.tran 10p 5n 0 10p

.control
set num_threads=1
set rndseed=1
.endc

.end
