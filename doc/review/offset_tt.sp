* systematic offset of the schematic: settled inputs, cm vdd-25 mV, bisection
* 14 probes between -100.3 and +99.7 mV, each decided by the sign of q - qb at 2.03 ns
* make review DECK=offset_tt
.include ../../build/review/kit_tt.inc
.include ../../cells/sa_cache_bank.spice
.temp 27
.include offset_search.inc
.end
