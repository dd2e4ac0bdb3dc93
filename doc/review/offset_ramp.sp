* sa_cache_bank offset at tt, extracted netlist: a staircase up and down over many decisions
* 3 ns cycles with en high 0.1-2.1 ns, decided at 2.1 ns as in the offset bench's probe; the input steps 2.2 ns into each cycle
* going up, each probe follows a decision for qb, and going down one for q
* signoff run signoff/sa_cache_bank.toml --only lvs,pex (or make signoff) must have run first
* make review DECK=offset_ramp
.include ../../build/review/kit_tt.inc
.include ../../build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice
.temp 27
.param vdd=1.2 cload=10f vcm={vdd-0.025} vstart=-6m vstep=0.1m steps=90 tcycle=3n

* en driver
vdrv vdrv 0 {vdd}
vwindow window 0 pulse(0 1 0.1n 30p 30p 1.97n {tcycle})
benb enb0 0 v={vdd}*(1 - v(window))
xdn en enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp en enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u

* bitlines, staircase up for steps cycles and down for as many
bdiff diff 0 v=vstart + vstep*(steps - abs(floor((time + tcycle - 2.2n)/tcycle) - steps))
bbl bl 0 v=vcm + v(diff)/2
bblb blb 0 v=vcm - v(diff)/2

vdd vdd 0 {vdd}
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}

.control
set num_threads=1
set rndseed=1

let steps = 90
let vstart = -6e-3
let vstep = 1e-4
let cycles = 2*steps + 1
let tstop = cycles*3n
tran 10p $&tstop
let split = v(q) - v(qb)

* first change of decision going up, then going down
let k = 0
let up = -1
let down = -1
let last = 0
let up_last_mv = 0
let down_last_mv = 0
while k < cycles
  let tdec = k*3n + 2.1n
  meas tran sep find split at=$&tdec
  meas tran held find v(diff) at=$&tdec
  if k <= steps
    if up < 0
      if sep > 0
        let up = k
        let up_below_mv = 1000*(vstart + (k - 1)*vstep)
        let up_above_mv = 1000*held
        let up_last_mv = 1000*last
      end
    end
  else
    if down < 0
      if sep < 0
        let down = k
        let down_above_mv = 1000*(vstart + (2*steps - k + 1)*vstep)
        let down_below_mv = 1000*held
        let down_last_mv = 1000*last
      end
    end
  end
  let last = sep
  let k = k + 1
end
if up < 1
  echo "going up: no change of decision"
else
  echo "going up, after qb: qb wins at $&up_below_mv mV, q wins at $&up_above_mv mV; q - qb of the decision before: $&up_last_mv mV"
end
if down < 1
  echo "going down: no change of decision"
else
  echo "going down, after q: q wins at $&down_above_mv mV, qb wins at $&down_below_mv mV; q - qb of the decision before: $&down_last_mv mV"
end
.endc
.end
