* shared by resolution_step_extracted.sp and resolution_step_schematic.sp
.param vdd=1.2 cbl=64f cload=10f
.include ../../benches/decide_circuit.inc

.control
set num_threads=1
set rndseed=1

* a failed measure leaves this value
let in_period = -1

* the bitlines stay on their sources, as in the bench's energy and timing run
alterparam float_at = 10n

foreach v 0.05 -0.05
  if $v > 0
    set winner = q
  else
    set winner = qb
  end
  foreach step 1p 0.25p
    alterparam vid = $v
    alterparam hold_en = 1n
    reset
    tran $step 4.25n
    meas tran in_period trig v(en) val=0.6 rise=1 td=2.1n targ v($winner) val=1.08 rise=1 td=2.1n
    if in_period > 0
      let resolution_ps = 1e12*in_period
      echo "vid = $v, step $step, en high 1 ns"
    else
      alterparam hold_en = 6n
      reset
      tran $step 8.3n
      meas tran held trig v(en) val=0.6 rise=1 td=2.1n targ v($winner) val=1.08 rise=1 td=2.1n
      let resolution_ps = 1e12*held
      echo "vid = $v, step $step, en held 6 ns"
    end
    print resolution_ps
  end
end
.endc
