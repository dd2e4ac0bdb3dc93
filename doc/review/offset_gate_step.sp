* sa_cache_bank offset bench on the schematic with a gate step on one device of a matched pair
* every finger of every matched device has a source in series with its gate, set by step_mN in volts
* with every step at 0 the deck repeats the bench's schematic figures at tt
* scripts/pair_sensitivity.py writes the netlist below and runs this deck with one step set at a time
* .venv/bin/python scripts/pair_sensitivity.py --netlist-only must have run first
* make review DECK=offset_gate_step
.include ../../build/review/kit_tt.inc
.include ../../build/review/sa_cache_bank_gate_step.spice
.temp 27
.param vdd=1.2 cload=10f
.param step_m1=0 step_m2=0 step_m3=0 step_m4=0 step_m5=0 step_m6=0 step_m8=0 step_m9=0 step_m10=0 step_m11=0 step_m12=0 step_m13=0 step_m14=0 step_m15=0 step_m16=0 step_m17=0 step_m18=0 step_m19=0

* this block runs ahead of the bench's own, so the search prints every digit of its grid
.control
set num_threads=1
set numdgt=10
.endc

.include ../../benches/offset.sp
.end
