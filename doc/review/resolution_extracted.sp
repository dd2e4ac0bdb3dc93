* extracted netlist: resolution with EN held high for 4 ns
* en to 90 % of the winning output for both polarities, and en to pt, at tt
* signoff run signoff/sa_cache_bank.toml (or make signoff) must have run first
* make review DECK=resolution_extracted
.include ../../build/review/kit_tt.inc
.include ../../build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice
.param vdd=1.2 vid=0.05 cbl=64f cload=10f
.temp 27
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vin enb0 0 pwl 0 {vdd} 1n {vdd} 1.03n 0 5n 0 5.03n {vdd}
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
tran 2p 5n
meas tran tres_q trig v(en) val=0.6 rise=1 targ v(q) val=1.08 rise=1
meas tran tpt_rise trig v(en) val=0.6 rise=1 targ v(xdut.pt) val=0.6 rise=1
alterparam vid = -0.05
reset
tran 2p 5n
meas tran tres_qb trig v(en) val=0.6 rise=1 targ v(qb) val=1.08 rise=1
.endc
.end
