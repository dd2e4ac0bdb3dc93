* hold-node residue of the previous input, in the offset bench's timing, on the extracted netlist at tt
* a 50 mV forcing decision of either sign, then vid = 0; hbl - hblb when the switches open for the probe
* signoff run signoff/sa_cache_bank.toml (or make signoff) must have run first
* make review DECK=hold_residue
.include ../../build/review/kit_tt.inc
.include ../../build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice
.temp 27
.param vdd=1.2 vcm={vdd-0.025} vid=0 vprev=0.05 cload=10f
vdrv vdrv 0 {vdd}
vin enb0 0 pwl 0 {vdd} 0.1n {vdd} 0.13n 0 1.1n 0 1.13n {vdd} 2.1n {vdd} 2.13n 0
xdn en enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp en enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u
vbl bl 0 pwl 0 {vcm+vprev/2} 1.1n {vcm+vprev/2} 1.13n {vcm+vid/2}
vblb blb 0 pwl 0 {vcm-vprev/2} 1.1n {vcm-vprev/2} 1.13n {vcm-vid/2}
vdd vdd 0 {vdd}
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}
.control
set num_threads=1
foreach prev 0.05 -0.05
  alterparam vprev = $prev
  reset
  tran 10p 2.5n
  echo "vprev = $prev"
  let held = v(xdut.hbl) - v(xdut.hblb)
  meas tran held_at_open find held when v(xdut.ps)=0.6 rise=2
  meas tran held_at_en find held at=2.12n
end
.endc
.end
