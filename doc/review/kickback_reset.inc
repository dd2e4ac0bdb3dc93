* shared by kickback_reset_extracted.sp and kickback_reset_schematic.sp
.param vdd=1.2 cbl=64f cload=10f
.param vid=0.05 tedge=30p hold_en=1n
.param bl_now={vdd-max(-vid,0)} blb_now={vdd-max(vid,0)}
.param bl_before={vdd-max(vid,0)} blb_before={vdd-max(-vid,0)}
.param tail_off=0 switch_open=0 switch_dc=0 driven=1 rbias=1e15 ac_hold=0 ac_line=0

* decide bench circuit
vdrv vdrv 0 {vdd}
vin enb0 0 pwl 0 {vdd} 0.2n {vdd} {0.2n+tedge} 0 1.2n 0 {1.2n+tedge} {vdd} 2.2n {vdd} {2.2n+tedge} 0 {2.2n+hold_en} 0 {2.2n+hold_en+tedge} {vdd}
xdn endrv enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp endrv enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u
ven endrv en 0
vbl blset 0 pwl 0 {bl_before} 1.2n {bl_before} 1.23n {bl_now}
vblb blbset 0 pwl 0 {blb_before} 1.2n {blb_before} 1.23n {blb_now}
vhold hold 0 pwl 0 {driven} 2.0n {driven} 2.01n 0
sbl blset bl hold 0 release
sblb blbset blb hold 0 release
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e15
cbl bl 0 {cbl}
cblb blb 0 {cbl}
vdd vdd 0 {vdd}
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}

* clamps on inner nets
vtail_off tail_off 0 {tail_off}
stail xdut.pt 0 tail_off 0 clamp
* the switch clamp takes hold at 2.9 ns, after ps has risen, so that it adds no edge of its own
vswitch_open switch_open 0 pwl 0 {switch_dc} 2.9n {switch_dc} 2.91n {switch_open}
sswitch xdut.ps vdd switch_open 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e15

* ac probes, and a bias that holds each floating node at its bitline's level for the operating point
rbias_bl bl blset {rbias}
rbias_blb blb blbset {rbias}
rbias_hbl xdut.hbl blset {rbias}
rbias_hblb xdut.hblb blbset {rbias}
iline_bl 0 bl dc 0 ac {ac_line}
iline_blb 0 blb dc 0 ac {ac_line}
ihold_hbl 0 xdut.hbl dc 0 ac {ac_hold}
ihold_hblb 0 xdut.hblb dc 0 ac {ac_hold}

.control
set num_threads=1
set rndseed=1

* results carried from run to run
let t_close = 0
let t_dip = 0
let t_dip_b = 0
let bl_share_mv = 0
let blb_share_mv = 0
let bl_clamped_mv = 0
let blb_clamped_mv = 0
let droop_close = 0
let droop_close_b = 0
let droop_kept = 0
let droop_kept_b = 0
let droop_end = 0
let droop_end_b = 0
let bl_share_end_mv = 0
let blb_share_end_mv = 0
let bl_clamped_end_mv = 0
let blb_clamped_end_mv = 0
let hold_bias = 0
let c_hold = 0
let c_line = 0

* run 1, the bench as it is
tran 1p 4.25n
meas tran en_low when v(en)=0.12 rise=1 td=2.1n
meas tran en_fall when v(en)=0.6 fall=1 td=2.1n
let kick_end = en_fall + 200p
meas tran bl_ref find v(bl) at=$&en_low
meas tran blb_ref find v(blb) at=$&en_low
meas tran bl_max max v(bl) from=$&en_low to=$&kick_end
meas tran blb_max max v(blb) from=$&en_low to=$&kick_end
meas tran bl_min min v(bl) from=$&en_low to=$&kick_end
meas tran blb_min min v(blb) from=$&en_low to=$&kick_end
meas tran ps_close when v(xdut.ps)=0.6 fall=1 td=$&en_fall
meas tran bl_close find v(bl) at=$&ps_close
meas tran blb_close find v(blb) at=$&ps_close
meas tran hbl_close find v(xdut.hbl) at=$&ps_close
meas tran hblb_close find v(xdut.hblb) at=$&ps_close
meas tran bl_dip min v(bl) from=$&ps_close to=4.2n
meas tran blb_dip min v(blb) from=$&ps_close to=4.2n
meas tran bl_dip_at min_at v(bl) from=$&ps_close to=4.2n
meas tran blb_dip_at min_at v(blb) from=$&ps_close to=4.2n
meas tran bl_end find v(bl) at=4.2n
meas tran blb_end find v(blb) at=4.2n
let bl_kick_mv = 1000*max(bl_max - bl_ref, bl_ref - bl_min)
let blb_kick_mv = 1000*max(blb_max - blb_ref, blb_ref - blb_min)
let close_after_window_ps = 1e12*(ps_close - kick_end)
let t_close = ps_close
let t_dip = bl_dip_at
let t_dip_b = blb_dip_at
let bl_share_mv = 1000*(bl_dip - bl_close)
let blb_share_mv = 1000*(blb_dip - blb_close)
let bl_share_end_mv = 1000*(bl_end - bl_close)
let blb_share_end_mv = 1000*(blb_end - blb_close)
let dip_after_close_ps = 1e12*(bl_dip_at - ps_close)
let dip_after_close_b_ps = 1e12*(blb_dip_at - ps_close)
let droop_close = hbl_close - bl_close
let droop_close_b = hblb_close - blb_close
print bl_kick_mv blb_kick_mv close_after_window_ps dip_after_close_ps dip_after_close_b_ps

* run 2, pt clamped low: switch feedthrough alone
alterparam tail_off = 1
reset
tran 1p 4.25n
meas tran en_low when v(en)=0.12 rise=1 td=2.1n
meas tran en_fall when v(en)=0.6 fall=1 td=2.1n
let kick_end = en_fall + 200p
meas tran bl_ref find v(bl) at=$&en_low
meas tran blb_ref find v(blb) at=$&en_low
meas tran bl_max max v(bl) from=$&en_low to=$&kick_end
meas tran blb_max max v(blb) from=$&en_low to=$&kick_end
meas tran bl_min min v(bl) from=$&en_low to=$&kick_end
meas tran blb_min min v(blb) from=$&en_low to=$&kick_end
meas tran bl_close find v(bl) at=$&t_close
meas tran blb_close find v(blb) at=$&t_close
meas tran hbl_close find v(xdut.hbl) at=$&t_close
meas tran hblb_close find v(xdut.hblb) at=$&t_close
meas tran bl_late find v(bl) at=$&t_dip
meas tran blb_late find v(blb) at=$&t_dip_b
meas tran bl_end find v(bl) at=4.2n
meas tran blb_end find v(blb) at=4.2n
let feedthrough_bl_mv = 1000*max(bl_max - bl_ref, bl_ref - bl_min)
let feedthrough_blb_mv = 1000*max(blb_max - blb_ref, blb_ref - blb_min)
let bl_clamped_mv = 1000*(bl_late - bl_close)
let blb_clamped_mv = 1000*(blb_late - blb_close)
let bl_clamped_end_mv = 1000*(bl_end - bl_close)
let blb_clamped_end_mv = 1000*(blb_end - blb_close)
let droop_close = droop_close - (hbl_close - bl_close)
let droop_close_b = droop_close_b - (hblb_close - blb_close)
print feedthrough_bl_mv feedthrough_blb_mv

* run 3, switches held open through the reset: the droop that the hold nodes keep without the bitlines
alterparam tail_off = 0
alterparam switch_open = 1
reset
tran 1p 4.25n
meas tran hbl_late find v(xdut.hbl) at=$&t_dip
meas tran hblb_late find v(xdut.hblb) at=$&t_dip_b
meas tran hbl_end find v(xdut.hbl) at=4.2n
meas tran hblb_end find v(xdut.hblb) at=4.2n
let droop_kept = hbl_late
let droop_kept_b = hblb_late
let droop_end = hbl_end
let droop_end_b = hblb_end

* run 4, switches held open and pt clamped low: the same without a decision
alterparam tail_off = 1
reset
tran 1p 4.25n
meas tran hbl_late find v(xdut.hbl) at=$&t_dip
meas tran hblb_late find v(xdut.hblb) at=$&t_dip_b
meas tran hbl_end find v(xdut.hbl) at=4.2n
meas tran hblb_end find v(xdut.hblb) at=4.2n
let droop_kept = droop_kept - hbl_late
let droop_kept_b = droop_kept_b - hblb_late
let droop_end = droop_end - hbl_end
let droop_end_b = droop_end_b - hblb_end

* hold and line capacitance in reset with the switches open, common mode
alterparam switch_dc = 1
alterparam tail_off = 1
alterparam driven = 0
alterparam rbias = 1meg
alterparam ac_hold = 1
reset
op
let hold_bias = v(xdut.hbl)
ac lin 1 100meg 100meg
let c_hold = imag(1/v(xdut.hbl))/(2*pi*frequency)

alterparam ac_hold = 0
alterparam ac_line = 1
reset
ac lin 1 100meg 100meg
let c_line = imag(1/v(bl))/(2*pi*frequency)

* hand steps against the bitline steps of run 1 less those of run 2
let divider = c_hold/(c_hold + c_line)
let c_hold_ff = 1e15*c_hold
let c_line_ff = 1e15*c_line
let droop_close_mv = 1000*droop_close
let droop_close_b_mv = 1000*droop_close_b
let droop_kept_mv = 1000*droop_kept
let droop_kept_b_mv = 1000*droop_kept_b
let hand_close_mv = divider*droop_close_mv
let hand_close_b_mv = divider*droop_close_b_mv
let hand_kept_mv = divider*droop_kept_mv
let hand_kept_b_mv = divider*droop_kept_b_mv
let share_mv = bl_share_mv - bl_clamped_mv
let share_b_mv = blb_share_mv - blb_clamped_mv
let hand_end_mv = 1000*divider*droop_end
let hand_end_b_mv = 1000*divider*droop_end_b
let share_end_mv = bl_share_end_mv - bl_clamped_end_mv
let share_end_b_mv = blb_share_end_mv - blb_clamped_end_mv
print hold_bias c_hold_ff c_line_ff
print droop_close_mv droop_kept_mv hand_close_mv hand_kept_mv share_mv
print droop_close_b_mv droop_kept_b_mv hand_close_b_mv hand_kept_b_mv share_b_mv
print hand_end_mv share_end_mv hand_end_b_mv share_end_b_mv
.endc
