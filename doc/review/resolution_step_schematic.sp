* sa_cache_bank resolution at tt with the decide bench's 1 ps step and with 0.25 ps, both polarities, schematic netlist
* make review DECK=resolution_step_schematic
.include ../../build/review/kit_tt.inc
.include ../../cells/sa_cache_bank.spice
.temp 27
.include resolution_step.inc
.end
