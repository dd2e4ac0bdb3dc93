* sa_cache_bank kickback split into switch feedthrough and reset charge sharing, extracted netlist, tt
* the bench's circuit is run as it is, with pt clamped low, with the switches held open through the reset, and with both
* signoff run signoff/sa_cache_bank.toml --only lvs,pex (or make signoff) must have run first
* make review DECK=kickback_reset_extracted
.include ../../build/review/kit_tt.inc
.include ../../build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice
.temp 27
.include kickback_reset.inc
.end
