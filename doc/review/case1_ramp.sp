* case1 ramped bitline: signal at switch opening vs settled
* hold-node difference when the switches open and resolution at tt, for blb discharged by 16 uA,
* by the current that puts it 50 mV below bl when en crosses 0.6 V, and for a settled 50 mV
* make review DECK=case1_ramp
.include ../../build/review/kit_tt.inc
.include ../../cells/sa_cache_bank.spice
.param vdd=1.2 ib=16u vpre=0 cbl=64f cload=10f
.temp 27
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
* en driver, en at 0.6 v near 1.0338 ns
vin enb0 0 pwl 0 {vdd} 1n {vdd} 1.03n 0 2n 0 2.03n {vdd}
xdn en enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp en enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u
* precharge, released at 0.8 ns
vpbl pbl 0 {vdd}
vpblb pblb 0 {vdd-vpre}
sbl pbl bl rel 0 swm
sblb pblb blb rel 0 swm
vrel rel 0 pwl 0 1 0.79n 1 0.8n 0
.model swm sw vt=0.5 vh=0.01 ron=10 roff=1e12
* cell current from 200 ps before en
iblb blb 0 pwl 0 0 0.8338n 0 0.8348n {ib}
cbl bl 0 {cbl}
cblb blb 0 {cbl}
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}
.control
set num_threads=1
set rndseed=1
let ib2 = 16e-6
foreach k 1 2 3
  if $k = 1
    alterparam ib = 16e-6
    alterparam vpre = 0
  end
  if $k = 2
    alterparam ib = $&ib2
    alterparam vpre = 0
  end
  if $k = 3
    alterparam ib = 0
    alterparam vpre = 0.05
  end
  reset
  tran 1p 2.5n
  echo "run = $k"
  let dbl = v(bl)-v(blb)
  let hd = v(xdut.hbl)-v(xdut.hblb)
  meas tran ten_r when v(en)=0.6 rise=1
  meas tran t_ps_open when v(xdut.ps)=0.6 rise=1
  meas tran dbl_en find dbl when v(en)=0.6 rise=1
  meas tran dbl_open find dbl when v(xdut.ps)=0.6 rise=1
  meas tran hd_en find hd when v(en)=0.6 rise=1
  meas tran hd_open find hd when v(xdut.ps)=0.6 rise=1
  meas tran hd_pt find hd when v(xdut.pt)=0.6 rise=1
  meas tran blb_a find v(blb) at=0.9n
  meas tran blb_b find v(blb) at=1.0n
  let slope_mv_per_ps = (blb_a-blb_b)*1e3/100
  print slope_mv_per_ps
  meas tran tq_ps trig v(en) val=0.6 rise=1 targ v(q) val=1.08 rise=1
  meas tran tqb_ps trig v(en) val=0.6 rise=1 targ v(qb) val=1.08 rise=1
  meas tran q_end find v(q) at=2.0n
  meas tran qb_end find v(qb) at=2.0n
  meas tran qb_peak max v(qb) from=1n to=2.034n
  if $k = 1
    let ib2 = 16e-6*0.05/dbl_en
    print ib2
  end
end
.endc
.end
