* case3 losing output peak: settled inputs 50 mv and 10 mv, both polarities
* peak of the losing output while en is high at tt
* make review DECK=case3_loser
.include ../../build/review/kit_tt.inc
.include ../../cells/sa_cache_bank.spice
.param vdd=1.2 vid=0.05 cbl=64f cload=10f
.temp 27
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vin enb0 0 pwl 0 {vdd} 1n {vdd} 1.03n 0 2n 0 2.03n {vdd}
xdn en enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp en enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u
vbl bl 0 {vdd-max(-vid,0)}
vblb blb 0 {vdd-max(vid,0)}
cbl bl 0 {cbl}
cblb blb 0 {cbl}
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}
.control
set num_threads=1
set rndseed=1
foreach v 0.05 0.01 -0.05 -0.01
  alterparam vid = $v
  reset
  tran 1p 2.5n
  echo "vid = $v"
  meas tran q_peak max v(q) from=1n to=2.034n
  meas tran qb_peak max v(qb) from=1n to=2.034n
  meas tran q_end find v(q) at=2.0n
  meas tran qb_end find v(qb) at=2.0n
  meas tran ox_min min v(xdut.ox) from=1n to=2.034n
  meas tran oy_min min v(xdut.oy) from=1n to=2.034n
  meas tran q_peak_all max v(q) from=0 to=2.5n
  meas tran qb_peak_all max v(qb) from=0 to=2.5n
end
.endc
.end
