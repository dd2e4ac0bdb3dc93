* extracted netlist: settled inputs, both polarities, phase timing, 1 ns window
* the case0_sanity measurements on the extracted netlist
* only the phase timing is meaningful here, because the latch needs 1362 ps and en falls after 1 ns,
* so tres_ps and tres_from_pt fail and lose_peak reads an output that has not resolved
* signoff run signoff/sa_cache_bank.toml (or make signoff) must have run first
* make review DECK=decide_extracted
.include ../../build/review/kit_tt.inc
.include ../../build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice
.temp 27
.control
set wave = decide_extracted
.endc
.include decide_settled.inc
.end
