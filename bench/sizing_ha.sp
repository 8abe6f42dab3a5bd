half-adder sizing on the schematic

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
* widths of the point; bench/sizing.tcl writes the cell's own parameters here
* and on the X1 line
.param wnn=0.42u wnp=0.42u wcn=0.42u wcp=0.62u won=0.42u wop=0.62u win=0.42u wip=0.62u
.param period=1n slew=0.1n

* the cell under sizing and the swing samples of its internal nodes, written
* by bench/sizing.tcl from its schematic
.include cell.sp
.include swing.sp

* the cell on its own supply, S and CO loaded as the P and G pins of the
* Manchester section
Vcell vcell 0 {vdd}
X1 a b s co vcell 0 ha wnn={wnn} wnp={wnp} wcn={wcn} wcp={wcp} won={won} wop={wop} win={win} wip={wip}
Cs s 0 5f
Cco co 0 5f

* from A=0 B=0: A up, B up, A down, B down, B up, A up, B down, A down, so
* each pin rises and falls once with the other pin low and once with it high;
* steps 9 to 13 are quiet
Va a 0 pwl(0 0 {1*period} 0 {1*period+slew} {vdd} {3*period} {vdd} {3*period+slew} 0
+ {6*period} 0 {6*period+slew} {vdd} {8*period} {vdd} {8*period+slew} 0)
Vb b 0 pwl(0 0 {2*period} 0 {2*period+slew} {vdd} {4*period} {vdd} {4*period+slew} 0
+ {5*period} 0 {5*period+slew} {vdd} {7*period} {vdd} {7*period+slew} 0)

.meas tran a_s_rise_b0 trig v(a) val={vdd/2} td={1*period} rise=1 targ v(s) val={vdd/2} td={1*period} rise=1
.meas tran b_s_fall_a1 trig v(b) val={vdd/2} td={2*period} rise=1 targ v(s) val={vdd/2} td={2*period} fall=1
.meas tran a_s_rise_b1 trig v(a) val={vdd/2} td={3*period} fall=1 targ v(s) val={vdd/2} td={3*period} rise=1
.meas tran b_s_fall_a0 trig v(b) val={vdd/2} td={4*period} fall=1 targ v(s) val={vdd/2} td={4*period} fall=1
.meas tran b_s_rise_a0 trig v(b) val={vdd/2} td={5*period} rise=1 targ v(s) val={vdd/2} td={5*period} rise=1
.meas tran a_s_fall_b1 trig v(a) val={vdd/2} td={6*period} rise=1 targ v(s) val={vdd/2} td={6*period} fall=1
.meas tran b_s_rise_a1 trig v(b) val={vdd/2} td={7*period} fall=1 targ v(s) val={vdd/2} td={7*period} rise=1
.meas tran a_s_fall_b0 trig v(a) val={vdd/2} td={8*period} fall=1 targ v(s) val={vdd/2} td={8*period} fall=1
* CO follows the pin whose partner is high: B at step 2, A at step 3, A at
* step 6 and B at step 7
.meas tran b_co_rise trig v(b) val={vdd/2} td={2*period} rise=1 targ v(co) val={vdd/2} td={2*period} rise=1
.meas tran a_co_fall trig v(a) val={vdd/2} td={3*period} fall=1 targ v(co) val={vdd/2} td={3*period} fall=1
.meas tran a_co_rise trig v(a) val={vdd/2} td={6*period} rise=1 targ v(co) val={vdd/2} td={6*period} rise=1
.meas tran b_co_fall trig v(b) val={vdd/2} td={7*period} fall=1 targ v(co) val={vdd/2} td={7*period} fall=1
.meas tran q_all integ i(Vcell) from={1*period} to={9*period}
.meas tran q_quiet integ i(Vcell) from={9*period} to={10*period}
.meas tran q_a1 integ i(Va) from={1*period} to={2*period}
.meas tran q_a2 integ i(Va) from={6*period} to={7*period}
.meas tran q_b1 integ i(Vb) from={2*period} to={3*period}
.meas tran q_b2 integ i(Vb) from={5*period} to={6*period}

* the slowest edge to S and to CO, and the slower of the two
.meas tran t_s param='max(max(max(a_s_rise_b0, a_s_rise_b1), max(a_s_fall_b0, a_s_fall_b1)), max(max(b_s_rise_a0, b_s_rise_a1), max(b_s_fall_a0, b_s_fall_a1)))'
.meas tran t_co param='max(max(a_co_rise, a_co_fall), max(b_co_rise, b_co_fall))'
.meas tran t_ha param='max(t_s, t_co)'
* leakage of the quiet window is taken out, and the A and B pin charge is counted
* on their rising edges because a driver pays it from its own supply
.meas tran e_edge param='-(q_all - 8*q_quiet + q_a1 + q_a2 + q_b1 + q_b2) * vdd / 8'
.meas tran edp param='t_ha * e_edge'

.tran 10p 13n 0 10p

.control
set num_threads=1
set rndseed=1
.endc

.end
