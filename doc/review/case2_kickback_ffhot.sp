* case2 kickback window at ff 125 c: floating bitlines, two cycles, opposite inputs
* bitline excursion from just before en reaches 10 % to 200 ps after en falls and to the next cycle, at ff_hot
* make review DECK=case2_kickback_ffhot
.include ../../build/review/kit_ff.inc
.include ../../cells/sa_cache_bank.spice
.temp 125
.control
set wave = case2_kickback_ffhot
.endc
.include kickback_cycles.inc
.end
