apsis_mcc4_1 schematic, logic, delays, keeper, charge sharing and precharge

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.option reltol=1e-4

* the section from its schematic, and a copy of its output inverter with its
* input tied to its output, which settles at the switching point; both
* written by bench/manchester.tcl
.include cell.sp

Vdd vdd 0 {vdd}
X1 clk ci p0 p1 p2 p3 g0 g1 g2 g3 co0 co1 co2 co3 vdd 0 apsis_mcc4_1
Cco0 co0 0 5f
Cco1 co1 0 5f
Cco2 co2 0 5f
Cco3 co3 0 5f
Xswitching vm vdd 0 switching

* CLK, the inputs of every cycle, the measurements and the run, written by
* bench/manchester.tcl
.include stimulus.sp

.control
set num_threads=1
set rndseed=1
run
.endc
.end
