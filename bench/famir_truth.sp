apsis_famir_1 truth table from the hand-written CDL

* apsis_famir_1.spice is cdl/apsis_famir_1.cdl with every M device renamed to X,
* because the kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits in ngspice
* sed 's/^M/XM/' cdl/apsis_famir_1.cdl > RUN/apsis_famir_1.spice
.lib cornerMOSlv.lib mos_tt
.include apsis_famir_1.spice
.temp 25
.param vdd=1.2

Vdd vdd 0 {vdd}
X1 a b ci s co vdd 0 apsis_famir_1
Cs s 0 5f
Cco co 0 2f

* code = 4 A + 2 B + CI, one code per ns
Vci ci 0 pulse(0 {vdd} 1n 0.1n 0.1n 0.9n 2n)
Vb b 0 pulse(0 {vdd} 2n 0.1n 0.1n 1.9n 4n)
Va a 0 pulse(0 {vdd} 4n 0.1n 0.1n 3.9n 8n)

.tran 10p 8n 0 10p

.control
set num_threads=1
set rndseed=1
run
let errors = 0
let code = 0
echo "code  A B CI   S (V)  CO (V)"
while code < 8
  let ain = floor(code / 4)
  let bin = floor(code / 2) - 2 * ain
  let cin = code - 4 * ain - 2 * bin
  let count = ain + bin + cin
  let s_want = count - 2 * floor(count / 2)
  let co_want = floor(count / 2)
  let at = code * 1e-9 + 0.9e-9
  meas tran s_at find v(s) at=$&at
  meas tran co_at find v(co) at=$&at
  if abs(s_at - 1.2 * s_want) > 0.12 | abs(co_at - 1.2 * co_want) > 0.12
    let errors = errors + 1
  end
  echo "$&code     $&ain $&bin $&cin  $&s_at  $&co_at"
  let code = code + 1
end
echo "errors = $&errors"
.endc

.end
