.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 rfmode=0
.include stress_parm.lib
.if (rfmode == 0)
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
+ w=w l=l nf='ng' mult='m'
.else
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp_rf
+ w=w l=l nf='ng' mult='m'
.endif
.ends

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1
.include stress_parm.lib
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
+ w=w l=l nf='ng' mult='m'
.ends
