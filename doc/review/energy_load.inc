* shared by energy_load_extracted.sp and energy_load_schematic.sp
.param vdd=1.2 cbl=64f cload=10f cxy=0
.param vid=0.05 tedge=30p hold_en=1n
.param bl_now={vdd-max(-vid,0)} blb_now={vdd-max(vid,0)}
.param bl_before={vdd-max(vid,0)} blb_before={vdd-max(-vid,0)}

* decide bench circuit
vdrv vdrv 0 {vdd}
vin enb0 0 pwl 0 {vdd} 0.2n {vdd} {0.2n+tedge} 0 1.2n 0 {1.2n+tedge} {vdd} 2.2n {vdd} {2.2n+tedge} 0 {2.2n+hold_en} 0 {2.2n+hold_en+tedge} {vdd}
xdn endrv enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp endrv enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u
ven endrv en 0
vbl blset 0 pwl 0 {bl_before} 1.2n {bl_before} 1.23n {bl_now}
vblb blbset 0 pwl 0 {blb_before} 1.2n {blb_before} 1.23n {blb_now}
* the bitlines stay on their sources, as in the bench's energy run
vhold hold 0 1
sbl blset bl hold 0 release
sblb blbset blb hold 0 release
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e15
cbl bl 0 {cbl}
cblb blb 0 {cbl}
vdd vdd 0 {vdd}
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}

* added load on the input drains, returned through sensing sources
cx xdut.x x_return {cxy}
vx_return x_return 0 0
cy xdut.y y_return {cxy}
vy_return y_return 0 0

.control
set num_threads=1
set rndseed=1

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
