eight input edges of the cell under sizing one at a time, the second simulation of the sizing bench's energy per edge

* cell.sp is written by bench/sizing.tcl (sizing::prepare): the schematic with
* its own widths as the defaults, so the instances below take no parameters
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.param vdd=1.2

* the circuit of bench/sizing.sp: the cell on its own supply, a second copy as
* its carry load, sums 5 fF and carries 2 fF
Vcell vcell 0 {vdd}
Vnext vnext 0 {vdd}
X1 a b ci s1 co1 vcell 0 cell
X2 vnext 0 co1 s2 co2 vnext 0 cell
Cco1 co1 0 2f
Cs1 s1 0 5f
Cco2 co2 0 2f
Cs2 s2 0 5f

* from A=1 B=0 CI=0, an edge every 1.5 ns from 1.5 ns, each taking 0.1 ns:
* CI up, CI down, A down, A up, B up, A down, A up, B down
Vci ci 0 pwl(0 0 1.5n 0 1.6n {vdd} 3n {vdd} 3.1n 0)
Va a 0 pwl(0 {vdd} 4.5n {vdd} 4.6n 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0 10.5n 0 10.6n {vdd})
Vb b 0 pwl(0 0 7.5n 0 7.6n {vdd} 12n {vdd} 12.1n 0)

* supply power of the cell over each edge, from 0.2 ns before it to 1 ns after
.meas tran w1 integ par('-v(vcell)*i(Vcell)') from=1.3n to=2.5n
.meas tran w2 integ par('-v(vcell)*i(Vcell)') from=2.8n to=4n
.meas tran w3 integ par('-v(vcell)*i(Vcell)') from=4.3n to=5.5n
.meas tran w4 integ par('-v(vcell)*i(Vcell)') from=5.8n to=7n
.meas tran w5 integ par('-v(vcell)*i(Vcell)') from=7.3n to=8.5n
.meas tran w6 integ par('-v(vcell)*i(Vcell)') from=8.8n to=10n
.meas tran w7 integ par('-v(vcell)*i(Vcell)') from=10.3n to=11.5n
.meas tran w8 integ par('-v(vcell)*i(Vcell)') from=11.8n to=13n
* leakage over the quiet nanosecond before the first edge, in the state the
* eighth edge returns to
.meas tran w_quiet integ par('-v(vcell)*i(Vcell)') from=0.3n to=1.3n

* gate charge of A and B on their rising edges, which a driver at vdd pays
.meas tran pin4 integ par('-vdd*i(Va)') from=5.8n to=7n
.meas tran pin5 integ par('-vdd*i(Vb)') from=7.3n to=8.5n
.meas tran pin7 integ par('-vdd*i(Va)') from=10.3n to=11.5n
* the same charge flowing back on their falling edges
.meas tran pin3 integ par('-vdd*i(Va)') from=4.3n to=5.5n
.meas tran pin6 integ par('-vdd*i(Va)') from=8.8n to=10n
.meas tran pin8 integ par('-vdd*i(Vb)') from=11.8n to=13n

* energy of each edge, less 1.2 ns of leakage
.meas tran e1 param='w1 - 1.2*w_quiet'
.meas tran e2 param='w2 - 1.2*w_quiet'
.meas tran e3 param='w3 - 1.2*w_quiet'
.meas tran e4 param='w4 - 1.2*w_quiet + pin4'
.meas tran e5 param='w5 - 1.2*w_quiet + pin5'
.meas tran e6 param='w6 - 1.2*w_quiet'
.meas tran e7 param='w7 - 1.2*w_quiet + pin7'
.meas tran e8 param='w8 - 1.2*w_quiet'
.meas tran e_edges param='(e1 + e2 + e3 + e4 + e5 + e6 + e7 + e8) / 8'

.tran 5p 13n 0 5p

.control
set num_threads=1
set rndseed=1
.endc

.end
