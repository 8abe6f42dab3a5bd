full-adder sizing, two-stage ripple on the schematic

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
* widths of the point; bench/sizing.tcl writes the cell's own parameters here
* and on the X1 and X2 lines
.param wcn=0.42u wcp=0.69u wsn=0.30u wsp=0.30u win=0.42u wip=0.62u
.param period=1.5n slew=0.1n

* the cell under sizing and the swing samples of its internal nodes, written
* by bench/sizing.tcl from its schematic
.include cell.sp
.include swing.sp

* cell under test on its own supply, second copy as its carry load
Vcell vcell 0 {vdd}
Vnext vnext 0 {vdd}
X1 a b ci s1 co1 vcell 0 cell wcn={wcn} wcp={wcp} wsn={wsn} wsp={wsp} win={win} wip={wip}
X2 vnext 0 co1 s2 co2 vnext 0 cell wcn={wcn} wcp={wcp} wsn={wsn} wsp={wsp} win={win} wip={wip}
Cco1 co1 0 2f
Cs1 s1 0 5f
Cco2 co2 0 2f
Cs2 s2 0 5f

* pattern from A=1 B=0 CI=0: CI up, CI down, A down, A up, B up, A down, A up, B down,
* then after the quiet step B up, CI up and CI down with P low
Vci ci 0 pwl(0 0 {1*period} 0 {1*period+slew} {vdd} {2*period} {vdd} {2*period+slew} 0
+ {11*period} 0 {11*period+slew} {vdd} {12*period} {vdd} {12*period+slew} 0)
Va a 0 pwl(0 {vdd} {3*period} {vdd} {3*period+slew} 0 {4*period} 0 {4*period+slew} {vdd}
+ {6*period} {vdd} {6*period+slew} 0 {7*period} 0 {7*period+slew} {vdd})
Vb b 0 pwl(0 0 {5*period} 0 {5*period+slew} {vdd} {8*period} {vdd} {8*period+slew} 0
+ {10*period} 0 {10*period+slew} {vdd})

.meas tran ci_co_rise trig v(ci) val={vdd/2} td={1*period} rise=1 targ v(co1) val={vdd/2} td={1*period} rise=1
.meas tran ci_co_fall trig v(ci) val={vdd/2} td={2*period} fall=1 targ v(co1) val={vdd/2} td={2*period} fall=1
.meas tran ci_s_fall trig v(ci) val={vdd/2} td={1*period} rise=1 targ v(s1) val={vdd/2} td={1*period} fall=1
.meas tran ci_s_rise trig v(ci) val={vdd/2} td={2*period} fall=1 targ v(s1) val={vdd/2} td={2*period} rise=1
.meas tran a_s_fall trig v(a) val={vdd/2} td={3*period} fall=1 targ v(s1) val={vdd/2} td={3*period} fall=1
.meas tran a_s_rise trig v(a) val={vdd/2} td={4*period} rise=1 targ v(s1) val={vdd/2} td={4*period} rise=1
.meas tran ag_s_rise trig v(a) val={vdd/2} td={6*period} fall=1 targ v(s1) val={vdd/2} td={6*period} rise=1
.meas tran ag_s_fall trig v(a) val={vdd/2} td={7*period} rise=1 targ v(s1) val={vdd/2} td={7*period} fall=1
.meas tran a_co_fall trig v(a) val={vdd/2} td={6*period} fall=1 targ v(co1) val={vdd/2} td={6*period} fall=1
.meas tran a_co_rise trig v(a) val={vdd/2} td={7*period} rise=1 targ v(co1) val={vdd/2} td={7*period} rise=1
.meas tran ci_s0_rise trig v(ci) val={vdd/2} td={11*period} rise=1 targ v(s1) val={vdd/2} td={11*period} rise=1
.meas tran ci_s0_fall trig v(ci) val={vdd/2} td={12*period} fall=1 targ v(s1) val={vdd/2} td={12*period} fall=1
.meas tran cc_rise trig v(co1) val={vdd/2} td={1*period} rise=1 targ v(co2) val={vdd/2} td={1*period} rise=1
.meas tran cc_fall trig v(co1) val={vdd/2} td={2*period} fall=1 targ v(co2) val={vdd/2} td={2*period} fall=1
.meas tran q_carry integ i(Vcell) from={1*period} to={3*period}
.meas tran q_all integ i(Vcell) from={1*period} to={9*period}
.meas tran q_quiet integ i(Vcell) from={9*period} to={10*period}
.meas tran q_a1 integ i(Va) from={4*period} to={5*period}
.meas tran q_a2 integ i(Va) from={7*period} to={8*period}
.meas tran q_b integ i(Vb) from={5*period} to={6*period}

.meas tran t_carry param='max(ci_co_rise, ci_co_fall)'
.meas tran t_sum param='max(max(max(ci_s_fall, ci_s_rise), max(a_s_fall, a_s_rise)), max(ag_s_rise, ag_s_fall))'
.meas tran t_add8 param='7*t_carry + t_sum'
* from bit 0's A: the carries of a chain of these cells all take the edge that
* bit 0's carry takes, each driven by the CO of the cell before it (the second
* copy's CO1 to CO2), and the last stage is CI to S with P low
.meas tran t_first param='max(a_co_rise + 6*cc_rise, a_co_fall + 6*cc_fall)'
.meas tran t_add8_first param='t_first + max(ci_s0_rise, ci_s0_fall)'

* leakage of the quiet window is taken out, and the A and B pin charge is counted
* on their rising edges because a driver pays it from its own supply
.meas tran e_carry param='-(q_carry - 2*q_quiet) * vdd / 2'
.meas tran e_edge param='-(q_all - 8*q_quiet + q_a1 + q_a2 + q_b) * vdd / 8'
.meas tran edp param='t_add8 * e_edge'
.meas tran edp_first param='t_add8_first * e_edge'

.tran 10p 20n 0 10p

.control
set num_threads=1
set rndseed=1
.endc

.end
