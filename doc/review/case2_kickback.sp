* case2 kickback window: floating bitlines, two cycles, opposite inputs
* bitline excursion from just before en reaches 10 % to 200 ps after en falls and to the next cycle, at tt
* make review DECK=case2_kickback
.include ../../build/review/kit_tt.inc
.include ../../cells/sa_cache_bank.spice
.temp 27
.control
set wave = case2_kickback
.endc
.include kickback_cycles.inc
.end
