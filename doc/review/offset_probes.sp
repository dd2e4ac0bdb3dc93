* sa_cache_bank offset at tt, extracted netlist: single probes of the offset bench at chosen inputs
* each probe starts from dc at vprev, as in the offset bench; the inputs are the ends of the bench's last bisection interval
* and the ends of the interval that offset_forced_scan.sp finds after a 16 ns reset
* signoff run signoff/sa_cache_bank.toml --only lvs,pex (or make signoff) must have run first
* make review DECK=offset_probes
.include ../../build/review/kit_tt.inc
.include ../../build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice
.temp 27
.param vdd=1.2 cload=10f vcm={vdd-0.025} vid=0 vprev=0.05

* offset bench circuit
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
set rndseed=1

* after q: bench interval -4.6509 to -4.6265 mV, scan interval -4.6737 to -4.6687 mV
alterparam vprev = 0.05
foreach probe -4.6737e-3 -4.6687e-3 -4.6509e-3 -4.6265e-3
  alterparam vid = $probe
  reset
  tran 10p 4.12n
  let split = v(q) - v(qb)
  meas tran sep find split at=4.1n
  meas tran forced find split at=1.1n
  let forced_mv = 1000*forced
  let probe_mv = 1000*$probe
  let sep_uv = 1e6*sep
  echo "after q, probe $&probe_mv mV: q - qb = $&sep_uv uV, and $&forced_mv mV as the forcing decision ends"
end

* after qb: bench interval 1.7700 to 1.7944 mV, scan interval 1.8072 to 1.8122 mV
alterparam vprev = -0.05
foreach probe 1.7700e-3 1.7944e-3 1.8072e-3 1.8122e-3
  alterparam vid = $probe
  reset
  tran 10p 4.12n
  let split = v(q) - v(qb)
  meas tran sep find split at=4.1n
  meas tran forced find split at=1.1n
  let forced_mv = 1000*forced
  let probe_mv = 1000*$probe
  let sep_uv = 1e6*sep
  echo "after qb, probe $&probe_mv mV: q - qb = $&sep_uv uV, and $&forced_mv mV as the forcing decision ends"
end
.endc
.end
