* sa_cache_bank kickback split into switch feedthrough and reset charge sharing, schematic, tt
* the bench's circuit is run as it is, with pt clamped low, with the switches held open through the reset, and with both
* make review DECK=kickback_reset_schematic
.include ../../build/review/kit_tt.inc
.include ../../cells/sa_cache_bank.spice
.temp 27
.include kickback_reset.inc
.end
