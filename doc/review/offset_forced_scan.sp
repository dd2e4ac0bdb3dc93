* sa_cache_bank offset at tt, extracted netlist: linear scans in one transient against the offset bench's bisection
* a 7 ns group repeats the offset bench's edges twice over: forcing decisions with en high 0.1-1.1 ns and 2.1-3.1 ns,
* then the probe with en high 4.1-6.1 ns, decided at 6.1 ns; with first = 0 the first forcing decision is left out
* signoff run signoff/sa_cache_bank.toml --only lvs,pex (or make signoff) must have run first
* make review DECK=offset_forced_scan
.include ../../build/review/kit_tt.inc
.include ../../build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice
.temp 27
.param vdd=1.2 cload=10f vcm={vdd-0.025} vprev=0.05 vstart=0 vstep=1e-4 tgroup=7n first=1

* en driver
vdrv vdrv 0 {vdd}
vforce1 force1 0 pulse(0 {first} {tgroup-6.9n} 30p 30p 0.97n {tgroup})
vforce2 force2 0 pulse(0 1 {tgroup-4.9n} 30p 30p 0.97n {tgroup})
vprobe probe 0 pulse(0 1 {tgroup-2.9n} 30p 30p 1.97n {tgroup})
benb enb0 0 v={vdd}*(1 - v(force1) - v(force2) - v(probe))
xdn en enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp en enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u

* bitlines: vprev outside the probe's reset and evaluation, the scan value from 3.1 ns to 6.1 ns of each group of 7 ns
vwindow window 0 pulse(0 1 {tgroup-3.9n} 30p 30p 2.97n {tgroup})
bdiff diff 0 v=vprev*(1 - v(window)) + (vstart + vstep*floor(time/tgroup))*v(window)
bbl bl 0 v=vcm + v(diff)/2
bblb blb 0 v=vcm - v(diff)/2

vdd vdd 0 {vdd}
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}

.control
set num_threads=1
set rndseed=1

* scans of 21 probes centred on the offset bench's results at tt (offset_after_q_mv = -4.6387, offset_after_qb_mv = 1.7822)
let probes = 21
let group = 7n
let tstop = 0

* state lives in the constant plot, made before the first run, so every run's plot sees it
let centre = 0
let start = 0
let step = 0
let forcings = 0
let first = 0
let flip = 0
let k = 0
let tdec = 0
let below_mv = 0
let above_mv = 0

foreach prev 0.05 -0.05
  foreach setting 1 2 3 4
    if $prev > 0
      let centre = -4.6387e-3
    else
      let centre = 1.7822e-3
    end
    let forcings = 1
    let step = 20e-6
    if $setting = 1
      let forcings = 2
    end
    if $setting > 2
      let step = 5e-6
    end
    let group = 7n
    if $setting = 4
      let group = 20n
    end
    let tstop = probes*group
    let start = centre - 10*step
    let first = forcings - 1
    alterparam vprev = $prev
    alterparam vstart = $&start
    alterparam vstep = $&step
    alterparam first = $&first
    alterparam tgroup = $&group
    reset
    tran 10p $&tstop
    let split = v(q) - v(qb)

    * first probe that q wins
    let k = 0
    let flip = -1
    while k < probes
      let tdec = (k + 1)*group - 0.9n
      meas tran sep find split at=$&tdec
      if flip < 0
        if sep > 0
          let flip = k
        end
      end
      let k = k + 1
    end
    let step_uv = 1e6*step
    let reset_ns = 1e9*(group - 2n - 2n*forcings)
    if flip < 1
      echo "vprev = $prev, $&forcings forcing decisions after $&reset_ns ns of reset, step $&step_uv uV: no change of decision inside the scan"
    else
      let below_mv = 1000*(start + (flip - 1)*step)
      let above_mv = 1000*(start + flip*step)
      echo "vprev = $prev, $&forcings forcing decisions after $&reset_ns ns of reset, step $&step_uv uV: qb wins at $&below_mv mV, q wins at $&above_mv mV"
    end
  end
end
.endc
.end
