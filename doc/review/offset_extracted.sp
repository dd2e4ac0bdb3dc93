* systematic offset of the extracted netlist: settled inputs, cm vdd-25 mV, bisection
* 14 probes between -100.3 and +99.7 mV, each decided by the sign of q - qb at 2.03 ns
* the extracted latch has not resolved by then (q and qb near 0.1 V), so each probe rests on a small difference
* signoff run signoff/sa_cache_bank.toml (or make signoff) must have run first
* make review DECK=offset_extracted
.include ../../build/review/kit_tt.inc
.include ../../build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice
.temp 27
.include offset_search.inc
.end
