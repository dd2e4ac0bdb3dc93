* two corner sections for the stress report tests
.LIB mos_tt
.param lv_nmos_ctl = 1.0
.include stress_mod.lib
.ENDL mos_tt

.LIB mos_ss
.param lv_nmos_ctl = 0.5
.include stress_mod.lib
.ENDL mos_ss
