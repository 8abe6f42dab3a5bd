Manchester chain device figures, one micron of sg13_lv_nmos and sg13_lv_pmos

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param ramp=1n
.param sink=1u

Vgate gate 0 {vdd}
Vsupply supply 0 {vdd}

* pass transistor on, source at ground, drain swept over the discharge
Vdrain drain 0 {vdd}
XMr drain gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* charge drawn as each node falls from the supply to ground
Vnoff noff 0 pwl(0 {vdd} {ramp} 0)
XMnoff noff 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vnon non 0 pwl(0 {vdd} {ramp} 0)
XMnon non gate non 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vpoff poff 0 pwl(0 {vdd} {ramp} 0)
XMpoff poff supply supply supply sg13_lv_pmos w=1u l=0.13u ng=1
Vinv inv 0 pwl(0 {vdd} {ramp} 0)
XMinvn invout inv 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMinvp invout inv supply supply sg13_lv_pmos w=1u l=0.13u ng=1

* second simulations: a large capacitor discharged through the pass
* transistor, and the off NMOS drain discharged by a constant current
Crc rc 0 0.3p
XMrc rc gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Isink sunk 0 {sink}
XMsunk sunk 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ic v(rc)={vdd} v(sunk)={vdd}

.control
set num_threads=1
set rndseed=1
dc Vdrain 0.6 1.2 0.005
let resistance = v(drain) / (-i(Vdrain))
let r_mean = mean(resistance)
print r_mean
tran 1p 1.2n
meas tran q_n_off integ i(Vnoff) from=0 to=1.2n
meas tran q_n_on integ i(Vnon) from=0 to=1.2n
meas tran q_p_off integ i(Vpoff) from=0 to=1.2n
meas tran q_inv integ i(Vinv) from=0 to=1.2n
let half = v(supply)[0] / 2
let floor = 0.05
meas tran t_rc when v(rc)=$&half fall=1
meas tran t_sunk when v(sunk)=$&floor fall=1
.endc
.end
