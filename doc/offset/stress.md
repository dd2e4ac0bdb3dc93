# Length-of-diffusion effects in the lv MOS models

Written by `python -m lilcent.stress` from these files of the ihp-sg13g2 kit, named from the kit's root.

| File | sha256 |
|---|---|
| libs.tech/ngspice/models/cornerMOSlv.lib | 03d505847c88 |
| libs.tech/ngspice/models/sg13g2_moslv_mod.lib | 124c48af28ae |
| libs.tech/ngspice/models/sg13g2_moslv_parm.lib | cbf10b8453a1 |
| libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib | 2d3251e2d42e |
| libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib | 67672ffa1f22 |
| libs.tech/ngspice/models/sg13g2_moslv_stat.lib | 7f4cf8df714e |

Length-of-diffusion effects are not modelled: the stress terms of sg13g2_lv_nmos_psp, sg13g2_lv_nmos_psp_rf, sg13g2_lv_pmos_psp and sg13g2_lv_pmos_psp_rf are all zero, and neither sg13_lv_nmos nor sg13_lv_pmos passes sa, sb or sd to its PSP instance.

Well-proximity effects are not modelled either: the well-proximity terms of the same cards are all zero, and neither subcircuit passes sc, sca, scb or scc.

The PSP model shifts a device's threshold (kvtho), mobility (kuo) and DIBL (stetao) with the distances sa and sb from its gate to the ends of its diffusion. It applies them only when the instance is given sa and sb above zero, and sd as well when it has more than one finger. Well proximity works the same way through sc, sca, scb and scc and the kvthowe and kuowe terms. An effect is reported as modelled when a card carries a non-zero term for it or when a subcircuit passes its distances, even though PSP needs both, so that a kit that adds either half changes the report.

## Subcircuits

| Subcircuit | PSP cards | Distances passed |
|---|---|---|
| sg13_lv_nmos | sg13g2_lv_nmos_psp, sg13g2_lv_nmos_psp_rf | none |
| sg13_lv_pmos | sg13g2_lv_pmos_psp, sg13g2_lv_pmos_psp_rf | none |

## Parameters

Every card has the same values in all 11 sections of libs.tech/ngspice/models/cornerMOSlv.lib (mos_tt, mos_tt_mismatch, mos_tt_stat, mos_ss, mos_ss_mismatch, mos_ff, mos_ff_mismatch, mos_sf, mos_sf_mismatch, mos_fs, mos_fs_mismatch).
A parameter decides when its PSP default is zero, and every such parameter must be zero for its effect to be absent. The reference distances saref, sbref and scref and the exponent lodetao default to non-zero values and act only through the others, so they do not decide.

### Length of diffusion

| Parameter | Decides | sg13g2_lv_nmos_psp | sg13g2_lv_nmos_psp_rf | sg13g2_lv_pmos_psp | sg13g2_lv_pmos_psp_rf |
|---|---|---|---|---|---|
| saref | no | 1e-06 | 1e-06 | 1e-06 | 1e-06 |
| sbref | no | 1e-06 | 1e-06 | 1e-06 | 1e-06 |
| wlod | yes | 0 | 0 | 0 | 0 |
| kuo | yes | 0 | 0 | 0 | 0 |
| kvsat | yes | 0 | 0 | 0 | 0 |
| tkuo | yes | 0 | 0 | 0 | 0 |
| lkuo | yes | 0 | 0 | 0 | 0 |
| wkuo | yes | 0 | 0 | 0 | 0 |
| pkuo | yes | 0 | 0 | 0 | 0 |
| llodkuo | yes | 0 | 0 | 0 | 0 |
| wlodkuo | yes | 0 | 0 | 0 | 0 |
| kvtho | yes | 0 | 0 | 0 | 0 |
| lkvtho | yes | 0 | 0 | 0 | 0 |
| wkvtho | yes | 0 | 0 | 0 | 0 |
| pkvtho | yes | 0 | 0 | 0 | 0 |
| llodvth | yes | 0 | 0 | 0 | 0 |
| wlodvth | yes | 0 | 0 | 0 | 0 |
| stetao | yes | 0 | 0 | 0 | 0 |
| lodetao | no | 1 | 1 | 1 | 1 |

### Well proximity

| Parameter | Decides | sg13g2_lv_nmos_psp | sg13g2_lv_nmos_psp_rf | sg13g2_lv_pmos_psp | sg13g2_lv_pmos_psp_rf |
|---|---|---|---|---|---|
| scref | no | 1e-06 | 1e-06 | 1e-06 | 1e-06 |
| web | yes | 0 | 0 | 0 | 0 |
| wec | yes | 0 | 0 | 0 | 0 |
| kvthoweo | yes | 0 | 0 | 0 | 0 |
| kvthowel | yes | 0 | 0 | 0 | 0 |
| kvthowew | yes | 0 | 0 | 0 | 0 |
| kvthowelw | yes | 0 | 0 | 0 | 0 |
| kuoweo | yes | 0 | 0 | 0 | 0 |
| kuowel | yes | 0 | 0 | 0 | 0 |
| kuowew | yes | 0 | 0 | 0 | 0 |
| kuowelw | yes | 0 | 0 | 0 | 0 |
