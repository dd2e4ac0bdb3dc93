* sa_cache_bank period energy with 10 fF more on each output and with 5 fF on x and on y, schematic netlist, tt
* make review DECK=energy_load_schematic
.include ../../build/review/kit_tt.inc
.include ../../cells/sa_cache_bank.spice
.temp 27
.include energy_load.inc
.end
