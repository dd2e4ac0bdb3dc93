* decide bench circuit, also included by the energy and resolution checks in doc/review
.param vid=0.05 tedge=30p hold_en=1n float_at=2.0n
.param bl_now={vdd-max(-vid,0)} blb_now={vdd-max(vid,0)}
.param bl_before={vdd-max(vid,0)} blb_before={vdd-max(-vid,0)}

* en driver, 2 ns period with en high 1 ns; the input edges start at 0.2 ns and 1.2 ns of each period
vdrv vdrv 0 {vdd}
vin enb0 0 pwl 0 {vdd} 0.2n {vdd} {0.2n+tedge} 0 1.2n 0 {1.2n+tedge} {vdd} 2.2n {vdd} {2.2n+tedge} 0 {2.2n+hold_en} 0 {2.2n+hold_en+tedge} {vdd}
xdn endrv enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp endrv enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u
ven endrv en 0

* bitlines: the opposite input for the first decision, the measured one from its reset on, floating from float_at
vbl blset 0 pwl 0 {bl_before} 1.2n {bl_before} 1.23n {bl_now}
vblb blbset 0 pwl 0 {blb_before} 1.2n {blb_before} 1.23n {blb_now}
vhold hold 0 pwl 0 1 {float_at} 1 {float_at+10p} 0
sbl blset bl hold 0 release
sblb blbset blb hold 0 release
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e15
cbl bl 0 {cbl}
cblb blb 0 {cbl}

vdd vdd 0 {vdd}
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}
