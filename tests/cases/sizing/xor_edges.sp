XOR2 edges one pin at a time, second simulation of sizing_xor.sp

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param slew=0.1n
.include cell.sp

* one copy per pin and state of the other pin, each toggling its pin once up
* and once down with the other held by its own source
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Va a 0 pwl(0 0 1n 0 {1n+slew} {vdd} 2n {vdd} {2n+slew} 0)
X1 a 0 x1 vdd 0 xor
X2 a high x2 vdd 0 xor
X3 0 a x3 vdd 0 xor
X4 high a x4 vdd 0 xor
C1 x1 0 5f
C2 x2 0 5f
C3 x3 0 5f
C4 x4 0 5f

.meas tran d1r trig v(a) val={vdd/2} rise=1 targ v(x1) val={vdd/2} rise=1
.meas tran d1f trig v(a) val={vdd/2} fall=1 targ v(x1) val={vdd/2} fall=1
.meas tran d2f trig v(a) val={vdd/2} rise=1 targ v(x2) val={vdd/2} fall=1
.meas tran d2r trig v(a) val={vdd/2} fall=1 targ v(x2) val={vdd/2} rise=1
.meas tran d3r trig v(a) val={vdd/2} rise=1 targ v(x3) val={vdd/2} rise=1
.meas tran d3f trig v(a) val={vdd/2} fall=1 targ v(x3) val={vdd/2} fall=1
.meas tran d4f trig v(a) val={vdd/2} rise=1 targ v(x4) val={vdd/2} fall=1
.meas tran d4r trig v(a) val={vdd/2} fall=1 targ v(x4) val={vdd/2} rise=1
.meas tran xor_edges param='max(max(max(d1r, d1f), max(d2r, d2f)), max(max(d3r, d3f), max(d4r, d4f)))'

.tran 5p 3n 0 5p

.control
set num_threads=1
set rndseed=1
.endc

.end
