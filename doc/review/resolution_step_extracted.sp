* sa_cache_bank resolution at tt with the decide bench's 1 ps step and with 0.25 ps, both polarities, extracted netlist
* signoff run signoff/sa_cache_bank.toml --only lvs,pex (or make signoff) must have run first
* make review DECK=resolution_step_extracted
.include ../../build/review/kit_tt.inc
.include ../../build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice
.temp 27
.include resolution_step.inc
.end
