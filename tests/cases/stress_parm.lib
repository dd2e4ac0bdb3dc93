.model sg13g2_lv_nmos_psp psp103va type = +1
+ vfbo = '-0.94*lv_nmos_ctl' toxo = 2.24e-09
+ saref = 1e-06 sbref = 1e-06 wlod = 0.0 kuo = 0.0 kvsat = 0.0
+ tkuo = 0.0 lkuo = 0.0 wkuo = 0.0 pkuo = 0.0 llodkuo = 0.0 wlodkuo = 0.0
+ kvtho = 0.0 lkvtho = 0.0 wkvtho = 0.0 pkvtho = 0.0 llodvth = 0.0 wlodvth = 0.0
+ stetao = 0.0 lodetao = 1.0 scref = 1e-06 web = 0.0 wec = 0.0
+ kvthoweo = 0.0 kvthowel = 0.0 kvthowew = 0.0 kvthowelw = 0.0
+ kuoweo = 0.0 kuowel = 0.0 kuowew = 0.0 kuowelw = 0.0

.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ vfbo = '-0.94*lv_nmos_ctl' toxo = 2.24e-09
+ saref = 1e-06 sbref = 1e-06 wlod = 0.0 kuo = 0.0 kvsat = 0.0
+ tkuo = 0.0 lkuo = 0.0 wkuo = 0.0 pkuo = 0.0 llodkuo = 0.0 wlodkuo = 0.0
+ kvtho = 0.0 lkvtho = 0.0 wkvtho = 0.0 pkvtho = 0.0 llodvth = 0.0 wlodvth = 0.0
+ stetao = 0.0 lodetao = 1.0 scref = 1e-06 web = 0.0 wec = 0.0
+ kvthoweo = 0.0 kvthowel = 0.0 kvthowew = 0.0 kvthowelw = 0.0
+ kuoweo = 0.0 kuowel = 0.0 kuowew = 0.0 kuowelw = 0.0

.model sg13g2_lv_pmos_psp psp103va type = -1
+ vfbo = 0.94 toxo = 2.24e-09
+ saref = 1e-06 sbref = 1e-06 wlod = 0.0 kuo = 0.0 kvsat = 0.0
+ tkuo = 0.0 lkuo = 0.0 wkuo = 0.0 pkuo = 0.0 llodkuo = 0.0 wlodkuo = 0.0
+ kvtho = 0.0 lkvtho = 0.0 wkvtho = 0.0 pkvtho = 0.0 llodvth = 0.0 wlodvth = 0.0
+ stetao = 0.0 lodetao = 1.0 scref = 1e-06 web = 0.0 wec = 0.0
+ kvthoweo = 0.0 kvthowel = 0.0 kvthowew = 0.0 kvthowelw = 0.0
+ kuoweo = 0.0 kuowel = 0.0 kuowew = 0.0 kuowelw = 0.0
