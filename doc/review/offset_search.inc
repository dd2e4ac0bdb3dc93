* shared by offset_tt.sp, offset_ffhot.sp, offset_extracted.sp and offset_mirrored.sp
.param vdd=1.2 vid=0.05 vcm=1.175 cbl=64f cload=10f
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vin enb0 0 pwl 0 {vdd} 1n {vdd} 1.03n 0 2n 0 2.03n {vdd}
xdn en enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp en enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u
vbl bl 0 {vcm+vid/2}
vblb blb 0 {vcm-vid/2}
cbl bl 0 {cbl}
cblb blb 0 {cbl}
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}
.control
set num_threads=1
set rndseed=1
let lo = -0.1003
let hi = 0.0997
let k = 0
while k < 14
  let mid = (lo+hi)/2
  alterparam vid = $&mid
  reset
  tran 2p 2.05n
  meas tran vqf find v(q) at=2.03n
  meas tran vqbf find v(qb) at=2.03n
  if vqf > vqbf
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let offset_mv = 1000*(lo+hi)/2
print offset_mv
.endc
