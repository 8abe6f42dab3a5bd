inverted-carry pair sizing, 8-bit alternating chain on the schematics

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
* widths of the point; bench/sizing.tcl writes the pair's own parameters here
* and on the X lines
.param wcn=0.42u wcp=0.69u wsn=0.30u wsp=0.30u win=0.42u wip=0.62u wfn=0.30u wfp=0.42u wtn=0.42u wtp=0.52u
.param period=4n slew=0.1n

* the even and odd cells, written by bench/sizing.tcl from their schematics
.include cell.sp
.include swing.sp

* A = 00000001, B = 01111111 (msb first), CI low: bit 0 generates when A0
* rises, bits 1 to 6 propagate and S7 rises (Digital Integrated Circuits,
* Section 7.3.1, Example 7.1); A0 falls back a step later and the carries
* fall. The odd cells take A and B true and invert them inside.
Vdd vdd 0 {vdd}
X0 a0 vdd 0 s0 c1 vdd 0 even wcn={wcn} wcp={wcp} wsn={wsn} wsp={wsp} win={win} wip={wip}
X1 0 vdd c1 s1 c2 vdd 0 odd wfn={wfn} wfp={wfp} wcn={wcn} wcp={wcp} wtn={wtn} wtp={wtp}
X2 0 vdd c2 s2 c3 vdd 0 even wcn={wcn} wcp={wcp} wsn={wsn} wsp={wsp} win={win} wip={wip}
X3 0 vdd c3 s3 c4 vdd 0 odd wfn={wfn} wfp={wfp} wcn={wcn} wcp={wcp} wtn={wtn} wtp={wtp}
X4 0 vdd c4 s4 c5 vdd 0 even wcn={wcn} wcp={wcp} wsn={wsn} wsp={wsp} win={win} wip={wip}
X5 0 vdd c5 s5 c6 vdd 0 odd wfn={wfn} wfp={wfp} wcn={wcn} wcp={wcp} wtn={wtn} wtp={wtp}
X6 0 vdd c6 s6 c7 vdd 0 even wcn={wcn} wcp={wcp} wsn={wsn} wsp={wsp} win={win} wip={wip}
X7 0 0 c7 s7 c8 vdd 0 odd wfn={wfn} wfp={wfp} wcn={wcn} wcp={wcp} wtn={wtn} wtp={wtp}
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

Va0 a0 0 pwl(0 0 {1*period} 0 {1*period+slew} {vdd} {2*period} {vdd} {2*period+slew} 0)

.meas tran a0_s7_rise trig v(a0) val={vdd/2} td={1*period} rise=1 targ v(s7) val={vdd/2} td={1*period} rise=1
.meas tran a0_s7_fall trig v(a0) val={vdd/2} td={2*period} fall=1 targ v(s7) val={vdd/2} td={2*period} fall=1
* a bit pair: bit 2's CI to bit 3's CO, an even and an odd carry gate
.meas tran pair_rise trig v(c2) val={vdd/2} td={1*period} rise=1 targ v(c4) val={vdd/2} td={1*period} rise=1
.meas tran pair_fall trig v(c2) val={vdd/2} td={2*period} fall=1 targ v(c4) val={vdd/2} td={2*period} fall=1
.meas tran q_rise integ i(Vdd) from={1*period} to={2*period}
.meas tran q_fall integ i(Vdd) from={2*period} to={3*period}
.meas tran q_quiet integ i(Vdd) from={3*period} to={4*period}

.meas tran t_add8 param='max(a0_s7_rise, a0_s7_fall)'
* energy of the chain per ripple edge, leakage of the quiet step taken out
.meas tran e_edge param='-(q_rise + q_fall - 2*q_quiet) * vdd / 2'
.meas tran edp param='t_add8 * e_edge'

.tran 10p 16n 0 10p

.control
set num_threads=1
set rndseed=1
.endc

.end
