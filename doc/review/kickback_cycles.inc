* shared by case2_kickback.sp and case2_kickback_ffhot.sp, which set wave to name their waveform file
.param vdd=1.2 vid=0.05 cbl=64f cload=10f
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
* en driver, en high 1-2 ns and 3-4 ns
vin enb0 0 pwl 0 {vdd} 1n {vdd} 1.03n 0 2n 0 2.03n {vdd} 3n {vdd} 3.03n 0 4n 0 4.03n {vdd}
xdn en enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp en enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u
* precharge 0-0.9 ns (blb high), 2.4-2.9 ns (bl high)
vpbl pbl 0 pwl 0 {vdd-vid} 2.2n {vdd-vid} 2.3n {vdd}
vpblb pblb 0 pwl 0 {vdd} 2.2n {vdd} 2.3n {vdd-vid}
sbl pbl bl rel 0 swm
sblb pblb blb rel 0 swm
vrel rel 0 pwl 0 1 0.89n 1 0.9n 0 2.39n 0 2.4n 1 2.89n 1 2.9n 0
.model swm sw vt=0.5 vh=0.01 ron=10 roff=1e12
cbl bl 0 {cbl}
cblb blb 0 {cbl}
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}
.control
set num_threads=1
set rndseed=1
tran 1p 5n
let dbl = v(bl)-v(blb)
let hd = v(xdut.hbl)-v(xdut.hblb)
meas tran t01 when v(en)=0.12 rise=1
meas tran t02 when v(en)=0.12 rise=2
meas tran tf1 when v(en)=0.6 fall=1
meas tran tf2 when v(en)=0.6 fall=2
meas tran tpsf1 when v(xdut.ps)=0.6 fall=1
meas tran tpsf2 when v(xdut.ps)=0.6 fall=2
meas tran tptf1 when v(xdut.pt)=0.6 fall=1
meas tran tptf2 when v(xdut.pt)=0.6 fall=2
let ps_after_en_1_ps = (tpsf1-tf1)*1e12
let ps_after_en_2_ps = (tpsf2-tf2)*1e12
let ps_after_pt_1_ps = (tpsf1-tptf1)*1e12
let ps_after_pt_2_ps = (tpsf2-tptf2)*1e12
print ps_after_en_1_ps ps_after_pt_1_ps ps_after_en_2_ps ps_after_pt_2_ps
meas tran x_close1 find v(xdut.x) when v(xdut.ps)=0.6 fall=1
meas tran y_close1 find v(xdut.y) when v(xdut.ps)=0.6 fall=1
meas tran x_close2 find v(xdut.x) when v(xdut.ps)=0.6 fall=2
meas tran y_close2 find v(xdut.y) when v(xdut.ps)=0.6 fall=2
meas tran tail_close2 find v(xdut.tail) when v(xdut.ps)=0.6 fall=2
meas tran pt_close2 find v(xdut.pt) when v(xdut.ps)=0.6 fall=2
meas tran q_end1 find v(q) at=1.99n
meas tran qb_end1 find v(qb) at=1.99n
meas tran q_end2 find v(q) at=3.99n
meas tran qb_end2 find v(qb) at=3.99n
* cycle 1: reference, window a, window b to precharge start
let r = t01-1p
let a = tf1+200p
let b = 2.39n
meas tran bl_ref1 find v(bl) at=$&r
meas tran blb_ref1 find v(blb) at=$&r
meas tran d_ref1 find dbl at=$&r
meas tran bl_min_a1 min v(bl) from=$&r to=$&a
meas tran bl_max_a1 max v(bl) from=$&r to=$&a
meas tran blb_min_a1 min v(blb) from=$&r to=$&a
meas tran blb_max_a1 max v(blb) from=$&r to=$&a
meas tran bl_min_b1 min v(bl) from=$&r to=$&b
meas tran bl_max_b1 max v(bl) from=$&r to=$&b
meas tran blb_min_b1 min v(blb) from=$&r to=$&b
meas tran blb_max_b1 max v(blb) from=$&r to=$&b
meas tran d_min_b1 min dbl from=$&r to=$&b
meas tran d_max_b1 max dbl from=$&r to=$&b
meas tran bl_end1 find v(bl) at=$&b
meas tran blb_end1 find v(blb) at=$&b
* cycle 2: window b to just before the next en rise at ~5.03 ns
let r = t02-1p
let a = tf2+200p
let b = 5.0n
meas tran bl_ref2 find v(bl) at=$&r
meas tran blb_ref2 find v(blb) at=$&r
meas tran d_ref2 find dbl at=$&r
meas tran bl_min_a2 min v(bl) from=$&r to=$&a
meas tran bl_max_a2 max v(bl) from=$&r to=$&a
meas tran blb_min_a2 min v(blb) from=$&r to=$&a
meas tran blb_max_a2 max v(blb) from=$&r to=$&a
meas tran bl_min_b2 min v(bl) from=$&r to=$&b
meas tran bl_max_b2 max v(bl) from=$&r to=$&b
meas tran blb_min_b2 min v(blb) from=$&r to=$&b
meas tran blb_max_b2 max v(blb) from=$&r to=$&b
meas tran d_min_b2 min dbl from=$&r to=$&b
meas tran d_max_b2 max dbl from=$&r to=$&b
meas tran d_min_a2 min dbl from=$&r to=$&a
meas tran d_max_a2 max dbl from=$&r to=$&a
meas tran d_min_a1 min dbl from=$&r to=$&a
meas tran bl_end2 find v(bl) at=$&b
meas tran blb_end2 find v(blb) at=$&b
let kb_bl_a1 = 1000*max(bl_ref1-bl_min_a1, bl_max_a1-bl_ref1)
let kb_blb_a1 = 1000*max(blb_ref1-blb_min_a1, blb_max_a1-blb_ref1)
let kb_bl_b1 = 1000*max(bl_ref1-bl_min_b1, bl_max_b1-bl_ref1)
let kb_blb_b1 = 1000*max(blb_ref1-blb_min_b1, blb_max_b1-blb_ref1)
let kb_bl_a2 = 1000*max(bl_ref2-bl_min_a2, bl_max_a2-bl_ref2)
let kb_blb_a2 = 1000*max(blb_ref2-blb_min_a2, blb_max_a2-blb_ref2)
let kb_bl_b2 = 1000*max(bl_ref2-bl_min_b2, bl_max_b2-bl_ref2)
let kb_blb_b2 = 1000*max(blb_ref2-blb_min_b2, blb_max_b2-blb_ref2)
let dkb_b2 = 1000*max(d_ref2-d_min_b2, d_max_b2-d_ref2)
let dkb_a2 = 1000*max(d_ref2-d_min_a2, d_max_a2-d_ref2)
let shift_bl_end1 = 1000*(bl_end1-bl_ref1)
let shift_blb_end1 = 1000*(blb_end1-blb_ref1)
let shift_bl_end2 = 1000*(bl_end2-bl_ref2)
let shift_blb_end2 = 1000*(blb_end2-blb_ref2)
print kb_bl_a1 kb_blb_a1 kb_bl_b1 kb_blb_b1
print kb_bl_a2 kb_blb_a2 kb_bl_b2 kb_blb_b2 dkb_a2 dkb_b2
print shift_bl_end1 shift_blb_end1 shift_bl_end2 shift_blb_end2
wrdata {$wave}.txt v(en) v(xdut.pt) v(xdut.ps) v(bl) v(blb) v(xdut.hbl) v(xdut.hblb) v(xdut.x) v(xdut.y) v(q) v(qb)
.endc
