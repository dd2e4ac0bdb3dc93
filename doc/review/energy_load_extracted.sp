* sa_cache_bank period energy with 10 fF more on each output and with 5 fF on x and on y, extracted netlist, tt
* signoff run signoff/sa_cache_bank.toml --only lvs,pex (or make signoff) must have run first
* make review DECK=energy_load_extracted
.include ../../build/review/kit_tt.inc
.include ../../build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice
.temp 27
.include energy_load.inc
.end
