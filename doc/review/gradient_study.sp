* sa_cache_bank offset bench on the schematic with a gradient on the input pair fingers
* every finger of M1 and M2 has a source in series with its gate, set by shift_m1_1 to shift_m2_4 in volts
* with every shift at 0 the deck repeats the bench's schematic figures at tt
* scripts/gradient_study.py writes the netlist below and runs this deck with the shifts of each placement
* .venv/bin/python scripts/gradient_study.py --netlist-only must have run first
* make review DECK=gradient_study
.include ../../build/review/kit_tt.inc
.include ../../build/gradient_study/sa_cache_bank_gradient.spice
.temp 27
.param vdd=1.2 cload=10f
.param shift_m1_1=0 shift_m1_2=0 shift_m1_3=0 shift_m1_4=0 shift_m2_1=0 shift_m2_2=0 shift_m2_3=0 shift_m2_4=0

* this block runs ahead of the bench's own, so the search prints every digit of its grid
.control
set num_threads=1
set numdgt=10
.endc

.include ../../benches/offset.sp
.end
