* sa_cache_bank decision: resolution, energy per decision and bitline kickback
.include decide_circuit.inc

.control
* a failed measure leaves this value
let in_period = -1

* kickback, with the bitlines floating from 2.0 ns
tran 1p 4.25n
let drive = v(blset) - v(blbset)
meas tran polarity find drive at=2.1n
if polarity > 0
  set winner = q
else
  set winner = qb
end
meas tran en_low when v(en)=0.12 rise=1 td=2.1n
meas tran en_fall when v(en)=0.6 fall=1 td=2.1n
let kick_end = en_fall + 200p
let split = v(bl) - v(blb)
meas tran bl_ref find v(bl) at=$&en_low
meas tran blb_ref find v(blb) at=$&en_low
meas tran split_ref find split at=$&en_low
meas tran bl_max max v(bl) from=$&en_low to=$&kick_end
meas tran bl_min min v(bl) from=$&en_low to=$&kick_end
meas tran blb_max max v(blb) from=$&en_low to=$&kick_end
meas tran blb_min min v(blb) from=$&en_low to=$&kick_end
meas tran split_max max split from=$&en_low to=$&kick_end
meas tran split_min min split from=$&en_low to=$&kick_end

* resolution and energy, with the bitlines held at their levels
alterparam float_at = 10n
reset
tran 1p 4.25n
meas tran supply find v(vdd) at=0
meas tran en_high when v(en)=1.188 rise=1 td=2.1n
meas tran in_period trig v(en) val=0.6 rise=1 td=2.1n targ v($winner) val=1.08 rise=1 td=2.1n

* vdd pin over one period from the measured rising edge, and the en pin while en rises
meas tran supply_charge integ i(vdd) from=2.2n to=4.2n
meas tran en_charge integ i(ven) from=2.2n to=$&en_high
let supply_fj = -supply_charge*supply*1e15
let en_fj = en_charge*supply*1e15
let period_fj = supply_fj + en_fj
print supply_fj en_fj period_fj

* a decision that needs longer than en stays high is timed again with en held for 6 ns, and its energy is not a decision's
if in_period > 0
  let resolution_ps = in_period*1e12
  let energy_fj = period_fj
  print resolution_ps energy_fj
else
  echo "note: the winner does not reach 90 % while en is high for 1 ns, so energy_fj is not printed"
  alterparam hold_en = 6n
  reset
  tran 1p 8.3n
  meas tran held trig v(en) val=0.6 rise=1 td=2.1n targ v($winner) val=1.08 rise=1 td=2.1n
  let resolution_ps = held*1e12
  print resolution_ps
end
.endc
.end
