* case0 sanity: settled inputs, both polarities, phase timing
* resolution, losing output peak and pt and ps timing at tt, 50 mV either way
* make review DECK=case0_sanity
.include ../../build/review/kit_tt.inc
.include ../../cells/sa_cache_bank.spice
.temp 27
.control
set wave = case0
.endc
.include decide_settled.inc
.end
