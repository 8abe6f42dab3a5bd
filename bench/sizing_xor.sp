transmission-gate XOR2 sizing on the schematic

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
* widths of the point; bench/sizing.tcl writes the cell's own parameters here
* and on the X1 line
.param wfn=0.42u wfp=0.62u wan=0.30u wap=0.42u wtg=0.30u win=0.42u wip=0.62u
.param period=1n slew=0.1n

* the cell under sizing and the swing samples of its internal nodes, written
* by bench/sizing.tcl from its schematic
.include cell.sp
.include swing.sp

* the cell on its own supply, X loaded as a sum pin of the Manchester adder
Vcell vcell 0 {vdd}
X1 a b x vcell 0 xor wfn={wfn} wfp={wfp} wan={wan} wap={wap} wtg={wtg} win={win} wip={wip}
Cx x 0 5f

* from A=0 B=0: A up, B up, A down, B down, B up, A up, B down, A down, so
* each pin rises and falls once with the other pin low and once with it high;
* steps 9 to 13 are quiet
Va a 0 pwl(0 0 {1*period} 0 {1*period+slew} {vdd} {3*period} {vdd} {3*period+slew} 0
+ {6*period} 0 {6*period+slew} {vdd} {8*period} {vdd} {8*period+slew} 0)
Vb b 0 pwl(0 0 {2*period} 0 {2*period+slew} {vdd} {4*period} {vdd} {4*period+slew} 0
+ {5*period} 0 {5*period+slew} {vdd} {7*period} {vdd} {7*period+slew} 0)

.meas tran a_rise_b0 trig v(a) val={vdd/2} td={1*period} rise=1 targ v(x) val={vdd/2} td={1*period} rise=1
.meas tran b_fall_a1 trig v(b) val={vdd/2} td={2*period} rise=1 targ v(x) val={vdd/2} td={2*period} fall=1
.meas tran a_rise_b1 trig v(a) val={vdd/2} td={3*period} fall=1 targ v(x) val={vdd/2} td={3*period} rise=1
.meas tran b_fall_a0 trig v(b) val={vdd/2} td={4*period} fall=1 targ v(x) val={vdd/2} td={4*period} fall=1
.meas tran b_rise_a0 trig v(b) val={vdd/2} td={5*period} rise=1 targ v(x) val={vdd/2} td={5*period} rise=1
.meas tran a_fall_b1 trig v(a) val={vdd/2} td={6*period} rise=1 targ v(x) val={vdd/2} td={6*period} fall=1
.meas tran b_rise_a1 trig v(b) val={vdd/2} td={7*period} fall=1 targ v(x) val={vdd/2} td={7*period} rise=1
.meas tran a_fall_b0 trig v(a) val={vdd/2} td={8*period} fall=1 targ v(x) val={vdd/2} td={8*period} fall=1
.meas tran q_all integ i(Vcell) from={1*period} to={9*period}
.meas tran q_quiet integ i(Vcell) from={9*period} to={10*period}
.meas tran q_a1 integ i(Va) from={1*period} to={2*period}
.meas tran q_a2 integ i(Va) from={6*period} to={7*period}
.meas tran q_b1 integ i(Vb) from={2*period} to={3*period}
.meas tran q_b2 integ i(Vb) from={5*period} to={6*period}

* the slowest of the eight edges from a pin to X
.meas tran t_a param='max(max(a_rise_b0, a_rise_b1), max(a_fall_b0, a_fall_b1))'
.meas tran t_b param='max(max(b_rise_a0, b_rise_a1), max(b_fall_a0, b_fall_a1))'
.meas tran t_xor param='max(t_a, t_b)'
* leakage of the quiet window is taken out, and the A and B pin charge is counted
* on their rising edges because a driver pays it from its own supply
.meas tran e_edge param='-(q_all - 8*q_quiet + q_a1 + q_a2 + q_b1 + q_b2) * vdd / 8'
.meas tran edp param='t_xor * e_edge'

.tran 10p 13n 0 10p

.control
set num_threads=1
set rndseed=1
.endc

.end
