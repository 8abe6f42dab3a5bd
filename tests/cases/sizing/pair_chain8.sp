8-bit alternating chain of the pair at the schematics' own widths, the second simulation of the pair bench's A0 to S7 and energy per ripple edge

* cell.sp is written by bench/sizing.tcl (sizing::prepare apsis_fapair): both
* schematics with their own widths as the defaults, so the instances below
* take no parameters
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.param vdd=1.2

Vdd vdd 0 {vdd}

* A = 00000001, B = 01111111 (msb first), CI low; A0 rises at 2 ns and falls
* at 6 ns (Digital Integrated Circuits, Section 7.3.1, Example 7.1); sums carry
* 5 fF and carries 2 fF
X0 a0 vdd 0 s0 k1 vdd 0 even
X1 0 vdd k1 s1 k2 vdd 0 odd
X2 0 vdd k2 s2 k3 vdd 0 even
X3 0 vdd k3 s3 k4 vdd 0 odd
X4 0 vdd k4 s4 k5 vdd 0 even
X5 0 vdd k5 s5 k6 vdd 0 odd
X6 0 vdd k6 s6 k7 vdd 0 even
X7 0 0 k7 s7 k8 vdd 0 odd
Cs0 s0 0 5f
Cs1 s1 0 5f
Cs2 s2 0 5f
Cs3 s3 0 5f
Cs4 s4 0 5f
Cs5 s5 0 5f
Cs6 s6 0 5f
Cs7 s7 0 5f
Ck1 k1 0 2f
Ck2 k2 0 2f
Ck3 k3 0 2f
Ck4 k4 0 2f
Ck5 k5 0 2f
Ck6 k6 0 2f
Ck7 k7 0 2f
Ck8 k8 0 2f

Va0 a0 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)

.meas tran s7_up trig v(a0) val={vdd/2} rise=1 targ v(s7) val={vdd/2} rise=1
.meas tran s7_down trig v(a0) val={vdd/2} fall=1 targ v(s7) val={vdd/2} fall=1
* energy from the supply's power, each edge over its 4 ns, less the leakage
* power of the quiet nanosecond before A0 rises
.meas tran w_up integ par('-v(vdd)*i(Vdd)') from=2n to=6n
.meas tran w_down integ par('-v(vdd)*i(Vdd)') from=6n to=10n
.meas tran w_quiet integ par('-v(vdd)*i(Vdd)') from=1n to=2n
.meas tran e_ripple param='(w_up + w_down - 8*w_quiet) / 2'

.tran 5p 10n 0 5p

.control
set num_threads=1
set rndseed=1
.endc

.end
