apsis_mcc4_1 Elmore bench: CI to carry node 3, the carry nodes' capacitance and the NMOS on-resistance

.option reltol=1e-4

Vdd vdd 0 {vdd}

* ripple from a precharged chain: every P high, CLK falls at 1.0 ns and CI
* rises 0.3 ns later, with the schematic bench's 0.1 ns edges and 5 fF loads
Vclk clk 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0)
Vci ci 0 pwl(0 0 1.3n 0 1.4n {vdd})
Xchain clk ci vdd vdd vdd vdd 0 0 0 0 co0 co1 co2 co3 vdd 0 apsis_mcc4_1
Cco0 co0 0 5f
Cco1 co1 0 5f
Cco2 co2 0 5f
Cco3 co3 0 5f

* carry-node capacitance in the state of the ripple (CLK low, CI and every P
* high, every G low). The chain's input node, the four carry nodes and the
* foot are ramped together, so that no on device between them carries
* current and each on pass transistor and the CI pull-down leave one side of
* their channel on each node; the foot's source takes the foot's current.
* The ramp rises, because on a falling ramp the keeper conducts into its
* node until CO rises (on N0 at ss 0.25 fC more at a 20 ps ramp and 1.45 fC
* at 0.5 ns), while on a rising ramp it turns on only as its node reaches
* the supply; the rising charge moves by 0.3% over the same ramps.
Xnodes 0 vdd vdd vdd vdd vdd 0 0 0 0 no0 no1 no2 no3 vdd 0 apsis_mcc4_1
Cno0 no0 0 5f
Cno1 no1 0 5f
Cno2 no2 0 5f
Cno3 no3 0 5f
Vni xnodes.ni 0 pwl(0 0 1.0n 0 1.1n {vdd})
Vn0 xnodes.n0 0 pwl(0 0 1.0n 0 1.1n {vdd})
Vn1 xnodes.n1 0 pwl(0 0 1.0n 0 1.1n {vdd})
Vn2 xnodes.n2 0 pwl(0 0 1.0n 0 1.1n {vdd})
Vn3 xnodes.n3 0 pwl(0 0 1.0n 0 1.1n {vdd})
Vfoot xnodes.foot 0 pwl(0 0 1.0n 0 1.1n {vdd})

* NMOS on-resistance per micron: gate at the supply, source at ground, the
* drain swept from the supply to half of it
Vdrain drain 0 {vdd}
XMr drain vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* charges per micron for the model's node sum, each node ramped from the
* supply to ground in 1 ns: an off NMOS drain, an on NMOS with both
* terminals on the node, an off PMOS drain and an inverter's input
Vnoff noff 0 pwl(0 {vdd} 1n 0)
XMnoff noff 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vnon non 0 pwl(0 {vdd} 1n 0)
XMnon non vdd non 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vpoff poff 0 pwl(0 {vdd} 1n 0)
XMpoff poff vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Vinv inv 0 pwl(0 {vdd} 1n 0)
XMinvn invout inv 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMinvp invout inv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.dc Vdrain {vdd/2} {vdd} {vdd/120}
.tran 1p 3n

* ripple
.meas tran ci_n3 trig v(ci) val={vdd/2} rise=1 targ v(xchain.n3) val={vdd/2} fall=1
.meas tran ci_co3 trig v(ci) val={vdd/2} rise=1 targ v(co3) val={vdd/2} rise=1
.meas tran pre_ni find v(xchain.ni) at=1.0n
.meas tran pre_n0 find v(xchain.n0) at=1.0n
.meas tran pre_n1 find v(xchain.n1) at=1.0n
.meas tran pre_n2 find v(xchain.n2) at=1.0n
.meas tran pre_n3 find v(xchain.n3) at=1.0n
.meas tran vdd_v find v(vdd) at=0

* node charges; a source that charges its node draws a negative current
.meas tran q_ni integ i(Vni) from=0.9n to=2.9n
.meas tran q_n0 integ i(Vn0) from=0.9n to=2.9n
.meas tran q_n1 integ i(Vn1) from=0.9n to=2.9n
.meas tran q_n2 integ i(Vn2) from=0.9n to=2.9n
.meas tran q_n3 integ i(Vn3) from=0.9n to=2.9n

* device charges
.meas tran q_n_off integ i(Vnoff) from=0 to=1.2n
.meas tran q_n_on integ i(Vnon) from=0 to=1.2n
.meas tran q_p_off integ i(Vpoff) from=0 to=1.2n
.meas tran q_inv integ i(Vinv) from=0 to=1.2n

* the block quits, because ngspice -b runs a deck with .meas cards a second
* time after a control block that ran it, and that second DC sweep fails
.control
set num_threads=1
set rndseed=1
run
setplot dc1
let resistance = v(drain) / (-i(Vdrain))
let r_mean = mean(resistance)
print r_mean
quit
.endc
.end
