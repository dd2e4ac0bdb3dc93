* shared by case0_sanity.sp and decide_extracted.sp, which set wave to name their waveform files
.param vdd=1.2 vid=0.05 cbl=64f cload=10f
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
* en driver
vin enb0 0 pwl 0 {vdd} 1n {vdd} 1.03n 0 2n 0 2.03n {vdd}
xdn en enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp en enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u
* settled bitlines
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
foreach v 0.05 -0.05
  alterparam vid = $v
  reset
  tran 1p 3n
  echo "vid = $v"
  meas tran ten_r when v(en)=0.6 rise=1
  meas tran ten_f when v(en)=0.6 fall=1
  if $v > 0
    meas tran tres_ps trig v(en) val=0.6 rise=1 targ v(q) val=1.08 rise=1
    meas tran lose_peak max v(qb) from=1n to=2n
    meas tran win_end find v(q) at=1.99n
    meas tran tres_from_pt trig v(xdut.pt) val=0.6 rise=1 targ v(q) val=1.08 rise=1
    set fn = {$wave}_pos.txt
  else
    meas tran tres_ps trig v(en) val=0.6 rise=1 targ v(qb) val=1.08 rise=1
    meas tran lose_peak max v(q) from=1n to=2n
    meas tran win_end find v(qb) at=1.99n
    meas tran tres_from_pt trig v(xdut.pt) val=0.6 rise=1 targ v(qb) val=1.08 rise=1
    set fn = {$wave}_neg.txt
  end
  meas tran d_pt_rise trig v(en) val=0.6 rise=1 targ v(xdut.pt) val=0.6 rise=1
  meas tran d_ps_rise trig v(en) val=0.6 rise=1 targ v(xdut.ps) val=0.6 rise=1
  meas tran d_pt_fall trig v(en) val=0.6 fall=1 targ v(xdut.pt) val=0.6 fall=1
  meas tran d_ps_fall trig v(en) val=0.6 fall=1 targ v(xdut.ps) val=0.6 fall=1
  let hd = v(xdut.hbl)-v(xdut.hblb)
  meas tran hd_open find hd when v(xdut.ps)=0.6 rise=1
  let gap_rise_ps = (d_pt_rise - d_ps_rise)*1e12
  let gap_fall_ps = (d_ps_fall - d_pt_fall)*1e12
  print gap_rise_ps gap_fall_ps
  wrdata $fn v(en) v(xdut.pt) v(xdut.ps) v(q) v(qb) v(xdut.ox) v(xdut.oy) v(xdut.hbl) v(xdut.hblb)
end
.endc
