* shared by resolution_step_extracted.sp and resolution_step_schematic.sp
.param vdd=1.2 cbl=64f cload=10f
.param vid=0.05 tedge=30p hold_en=1n
.param bl_now={vdd-max(-vid,0)} blb_now={vdd-max(vid,0)}
.param bl_before={vdd-max(vid,0)} blb_before={vdd-max(-vid,0)}

* decide bench circuit
vdrv vdrv 0 {vdd}
vin enb0 0 pwl 0 {vdd} 0.2n {vdd} {0.2n+tedge} 0 1.2n 0 {1.2n+tedge} {vdd} 2.2n {vdd} {2.2n+tedge} 0 {2.2n+hold_en} 0 {2.2n+hold_en+tedge} {vdd}
xdn endrv enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp endrv enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u
ven endrv en 0
vbl blset 0 pwl 0 {bl_before} 1.2n {bl_before} 1.23n {bl_now}
vblb blbset 0 pwl 0 {blb_before} 1.2n {blb_before} 1.23n {blb_now}
* the bitlines stay on their sources, as in the bench's timing run
vhold hold 0 1
sbl blset bl hold 0 release
sblb blbset blb hold 0 release
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e15
cbl bl 0 {cbl}
cblb blb 0 {cbl}
vdd vdd 0 {vdd}
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}

.control
set num_threads=1
set rndseed=1

* a failed measure leaves this value
let in_period = -1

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
