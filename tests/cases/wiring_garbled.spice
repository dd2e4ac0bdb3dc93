* wiring case: the inside case with a decimal comma in one capacitor
.subckt sa_cache_bank VDD VSS EN BL BLB Q QB
X0 x hbl tail VSS sg13_lv_nmos w=0.5u l=0.25u pre_layout=0
X1 y hblb tail VSS sg13_lv_nmos w=0.5u l=0.25u pre_layout=0
X2 tail pt VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X3 ox oy x VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X4 oy ox y VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X5 ox oy VDD VDD sg13_lv_pmos w=0.5u l=0.13u pre_layout=0
X6 oy ox VDD VDD sg13_lv_pmos w=0.5u l=0.13u pre_layout=0
X7 BL ps hbl VDD sg13_lv_pmos w=0.25u l=0.13u pre_layout=0
X8 BLB ps hblb VDD sg13_lv_pmos w=0.25u l=0.13u pre_layout=0
X9 Q ox VSS VSS sg13_lv_nmos w=0.25u l=0.13u pre_layout=0
X10 QB oy VSS VSS sg13_lv_nmos w=0.25u l=0.13u pre_layout=0
X11 pt EN VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X12 ps EN VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
Cw0 hbl tail 3e-17
Cw1 hblb tail 4.5e-17
Cw2 hbl x 8e-16
Cw3 hblb y 8.1e-16
Cw4 hbl y 9e-17
Cw5 hblb x 1.05e-16
Cw6 hbl pt 2e-16
Cw7 hblb pt 2.19e-16
Cw8 hbl ps 7e-17
Cw9 hblb ps 7e-17
Cw10 EN hbl 5e-17
Cw11 EN hblb 6e-17
Cw12 x y 4e-17
Cw13 ox oy 3e-16
Cw14 ox x 2e-16
Cw15 oy y 2e-16
Cw16 Q ox 1.5e-16
Cw17 QB oy 1,5e-16
Cw18 Q QB 5e-17
Cw19 EN pt 4e-16
Cw20 BL BLB 5e-16
Cw21 BL hbl 2e-17
Cw22 BLB hblb 2e-17
Cw23 VDD x 3.5e-16
Cw24 VSS x 5e-16
Cw25 VDD y 3.5e-16
Cw26 VSS y 5.05e-16
Cw27 VSS hbl 7.35e-16
Cw28 VSS hblb 6.66e-16
Cw29 Q VSS 1.795e-15
Cw30 QB VSS 1.795e-15
Cw31 EN VSS 1.485e-15
Cw32 VDD ox 9e-16
Cw33 VSS ox 9.45e-16
Cw34 VDD oy 9e-16
Cw35 VSS oy 9.45e-16
.ends sa_cache_bank
