* sa_cache_bank input offset: bisection after a decision for q and after one for qb
.param vcm={vdd-0.025} vid=0 vprev=0.05

* en driver: a forcing cycle of the 2 ns bench period, then the probe, decided at the window's end
vdrv vdrv 0 {vdd}
vin enb0 0 pwl 0 {vdd} 0.1n {vdd} 0.13n 0 1.1n 0 1.13n {vdd} 2.1n {vdd} 2.13n 0
xdn en enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp en enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u

* settled bitlines, vprev for the forcing cycle and vid from its reset on
vbl bl 0 pwl 0 {vcm+vprev/2} 1.1n {vcm+vprev/2} 1.13n {vcm+vid/2}
vblb blb 0 pwl 0 {vcm-vprev/2} 1.1n {vcm-vprev/2} 1.13n {vcm-vid/2}

vdd vdd 0 {vdd}
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}

.control
* the window is 2 ns because the first layout needs about 1.6 ns to part q and qb by vdd/2 at 5 mV;
* a probe then takes 0.8 s, and one search of 17 probes 13.6 s, on the extracted netlist at tt
* (signoff sim signoff/sa_cache_bank.toml offset --corner tt --samples 0, 27.2 s for both searches)
let twin = 2n
let tdec = 2.1n + twin
let tstop = tdec + 20p
let bits = 13
let step = 0.2/8192
let lo_end = -0.1 + step/2
let hi_end = 0.1 + step/2

* state lives in the constant plot, made before the first run, so every run's plot sees it
let after_q = 0
let after_qb = 0
let lo = 0
let hi = 0
let found = 0
let probe = 0
let low_end_sep = 0
let k = 0

foreach prev 0.05 -0.05
  alterparam vprev = $prev
  let lo = lo_end
  let hi = hi_end
  let found = 0
  let k = 0
  while k < bits + 4
    if k = 0
      let probe = lo_end
    end
    if k = 1
      let probe = hi_end
    end
    if k > 1
      let probe = (lo + hi)/2
    end
    if k = bits + 2
      let probe = found + 0.005
    end
    if k = bits + 3
      let probe = found - 0.005
    end
    alterparam vid = $&probe
    reset
    tran 10p $&tstop
    let split = v(q) - v(qb)
    meas tran sep find split at=$&tdec
    meas tran supply find v(vdd) at=$&tdec

    * window ends
    if k = 0
      let low_end_sep = sep
    end
    if k = 1
      if low_end_sep * sep >= 0
        echo "error: both ends of the +-100 mV window decide the same way, after vprev = $prev"
        quit
      end
      if sep < 0
        echo "error: the window's ends decide against their inputs, after vprev = $prev"
        quit
      end
    end

    * bisection; q winning puts the offset below the probe
    if k > 1
      if k < bits + 2
        if sep > 0
          let hi = probe
        else
          let lo = probe
        end
      end
    end
    if k = bits + 1
      if lo = lo_end
        echo "error: the search ended at the lower end of the window, after vprev = $prev"
        quit
      end
      if hi = hi_end
        echo "error: the search ended at the upper end of the window, after vprev = $prev"
        quit
      end
      let found = (lo + hi)/2
    end

    * probes 5 mV either side must be decided, vdd/2 apart
    if k = bits + 2
      if sep < supply/2
        echo "error: 5 mV above the offset, q leads qb by only $&sep V at the decision, after vprev = $prev"
        quit
      end
    end
    if k = bits + 3
      if -sep < supply/2
        echo "error: 5 mV below the offset, qb leads q by only $&sep V at the decision, after vprev = $prev"
        quit
      end
    end
    let k = k + 1
  end

  if $prev > 0
    let after_q = found
  else
    let after_qb = found
  end
end

let offset_after_q_mv = 1000*after_q
let offset_after_qb_mv = 1000*after_qb
print offset_after_q_mv offset_after_qb_mv
.endc
.end
