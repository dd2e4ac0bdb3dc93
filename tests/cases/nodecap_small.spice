* nodecap case: x and y alike and each on a gate, ox with 1 fF more wiring than oy, a floating tail coupled to x and y,
* every node precharged while EN is low
.subckt sa_cache_bank VDD VSS EN BL BLB Q QB
Xpx x EN VDD VDD sg13_lv_pmos w=0.25u l=0.13u ad=62.5f pd=0.74u as=62.5f ps=0.74u pre_layout=0
Xnx x VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
Xpy y EN VDD VDD sg13_lv_pmos w=0.25u l=0.13u ad=62.5f pd=0.74u as=62.5f ps=0.74u pre_layout=0
Xny y VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
Xpox ox EN VDD VDD sg13_lv_pmos w=0.25u l=0.13u ad=62.5f pd=0.74u as=62.5f ps=0.74u pre_layout=0
Xnox ox VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
Xpoy oy EN VDD VDD sg13_lv_pmos w=0.25u l=0.13u ad=62.5f pd=0.74u as=62.5f ps=0.74u pre_layout=0
Xnoy oy VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
Xgx VSS x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
Xgy VSS y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
Cw0 x VSS 1e-14
Cw1 y VSS 1e-14
Cw2 x y 1e-15
Cw3 ox VSS 1.2e-14
Cw4 oy VSS 1.1e-14
Cw5 tail x 2e-15
Cw6 tail y 2e-15
Cw7 tail VSS 2e-15
Rfloat0 tail 0 1e15
.ends sa_cache_bank
