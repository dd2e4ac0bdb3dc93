* shared by energy_load_extracted.sp and energy_load_schematic.sp
.param vdd=1.2 cbl=64f cload=10f cxy=0
.include ../../benches/decide_circuit.inc

* added load on the input drains, returned through sensing sources
cx xdut.x x_return {cxy}
vx_return x_return 0 0
cy xdut.y y_return {cxy}
vy_return y_return 0 0

.control
set num_threads=1
set rndseed=1

* the bitlines stay on their sources, as in the bench's energy and timing run
alterparam float_at = 10n

let base_fj = 0
let k = 0
while k < 3
  let load = 10e-15
  let drains = 0
  if k = 1
    let load = 20e-15
  end
  if k = 2
    let drains = 5e-15
  end
  alterparam cload = $&load
  alterparam cxy = $&drains
  reset
  tran 1p 4.25n

  * period energy as the bench takes it
  meas tran en_high when v(en)=1.188 rise=1 td=2.1n
  meas tran supply_charge integ i(vdd) from=2.2n to=4.2n
  meas tran en_charge integ i(ven) from=2.2n to=$&en_high
  let period_fj = (en_charge - supply_charge)*1.2e15

  * node swings in the measured period
  meas tran q_peak max v(q) from=2.2n to=4.2n
  meas tran x_low min v(xdut.x) from=2.2n to=4.2n
  meas tran y_low min v(xdut.y) from=2.2n to=4.2n
  meas tran x_fall trig v(xdut.x) val=1.08 fall=1 td=2.2n targ v(xdut.x) val=0.12 fall=1 td=2.2n
  let x_fall_ps = 1e12*x_fall
  meas tran x_charge integ i(vx_return) from=3.2n to=4.2n
  meas tran y_charge integ i(vy_return) from=3.2n to=4.2n
  let drains_fj = (x_charge + y_charge)*1.2e15

  if k = 0
    let base_fj = period_fj
  end
  let added_fj = period_fj - base_fj
  let load_ff = 1e15*load
  let drains_ff = 1e15*drains
  echo "case $&k"
  print load_ff drains_ff period_fj added_fj drains_fj q_peak x_low y_low x_fall_ps
  let k = k + 1
end
.endc
