half-adder edges one pin at a time, second simulation of sizing_ha.sp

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
X1 a 0 s1 co1 vdd 0 ha
X2 a high s2 co2 vdd 0 ha
X3 0 a s3 co3 vdd 0 ha
X4 high a s4 co4 vdd 0 ha
C1 s1 0 5f
C2 s2 0 5f
C3 s3 0 5f
C4 s4 0 5f
C5 co1 0 5f
C6 co2 0 5f
C7 co3 0 5f
C8 co4 0 5f

.meas tran s1r trig v(a) val={vdd/2} rise=1 targ v(s1) val={vdd/2} rise=1
.meas tran s1f trig v(a) val={vdd/2} fall=1 targ v(s1) val={vdd/2} fall=1
.meas tran s2f trig v(a) val={vdd/2} rise=1 targ v(s2) val={vdd/2} fall=1
.meas tran s2r trig v(a) val={vdd/2} fall=1 targ v(s2) val={vdd/2} rise=1
.meas tran s3r trig v(a) val={vdd/2} rise=1 targ v(s3) val={vdd/2} rise=1
.meas tran s3f trig v(a) val={vdd/2} fall=1 targ v(s3) val={vdd/2} fall=1
.meas tran s4f trig v(a) val={vdd/2} rise=1 targ v(s4) val={vdd/2} fall=1
.meas tran s4r trig v(a) val={vdd/2} fall=1 targ v(s4) val={vdd/2} rise=1
.meas tran c2r trig v(a) val={vdd/2} rise=1 targ v(co2) val={vdd/2} rise=1
.meas tran c2f trig v(a) val={vdd/2} fall=1 targ v(co2) val={vdd/2} fall=1
.meas tran c4r trig v(a) val={vdd/2} rise=1 targ v(co4) val={vdd/2} rise=1
.meas tran c4f trig v(a) val={vdd/2} fall=1 targ v(co4) val={vdd/2} fall=1
.meas tran s_edges param='max(max(max(s1r, s1f), max(s2r, s2f)), max(max(s3r, s3f), max(s4r, s4f)))'
.meas tran co_edges param='max(max(c2r, c2f), max(c4r, c4f))'

.tran 5p 3n 0 5p

.control
set num_threads=1
set rndseed=1
.endc

.end
