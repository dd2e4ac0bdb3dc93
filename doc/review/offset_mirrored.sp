* systematic offset of the extracted netlist with mirrored wiring capacitance
* the offset_extracted search, with every wiring capacitor replaced by the mean of itself and its mirror image
* signoff run signoff/sa_cache_bank.toml (or make signoff) must have run first, then from the repository root
* python3 doc/review/symmetrize.py build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice build/review/sa_cache_bank_mirrored.spice
* make review DECK=offset_mirrored
.include ../../build/review/kit_tt.inc
.include ../../build/review/sa_cache_bank_mirrored.spice
.temp 27
.include offset_search.inc
.end
