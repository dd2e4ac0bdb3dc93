# Checks of the benches

The decide bench measures resolution, energy and kickback on one decision, in a 2 ns period with EN high for 1 ns after a decision of the opposite polarity. It runs that decision twice, once with the bitlines floating for the kickback and once with them held at their levels for the resolution and the energy. The offset bench finds the offset by bisection, once after a forcing decision for Q and once after one for QB. Each kind of figure was compared once with a hand calculation or with a second simulation, at tt and without mismatch, closely enough to show a factor of 2, a swapped edge or a swapped sense. No such error was found. The comparisons did show where the first layout's slow latch changes what a figure means, and those cases are described with each check.

Every run used ngspice 45 with the kit's typical models at 27 °C. The extracted netlist is the one that `signoff run signoff/sa_cache_bank.toml --only lvs,pex` extracts from the first layout. The schematic is cells/sa_cache_bank.spice. The decks are in doc/review and run from the repository's root with `make review DECK=NAME`. The energy and resolution decks include the bench's own circuit, benches/decide_circuit.inc. The kickback decks hold a copy of it with clamps and probes added. The unchanged cases of every deck repeat the bench's figures to the printed digits. Waveforms are not kept. All runs use vid = +50 mV, so Q wins the measured decision, unless a row says otherwise.

## Energy

On the schematic the decision ends well within the 1 ns window, and the bench prints energy_fj. On the extracted netlist, Q reaches only 0.741 V before the reset pulls it back, so the bench prints period_fj, and a larger output load costs VDD times the charge that Q actually receives, not C·VDD². The capacitors on X and Y were added as elements on xdut.x and xdut.y, each returned to ground through a zero-volt source so that its own charge is measured. The fall time of X (90 % to 10 %) shows that they load the node: 41.7 ps without them and 67.8 ps with them on the schematic, 114.6 ps and 136.6 ps on the extracted netlist.

| Run | Command |
|---|---|
| E1 | `signoff sim signoff/sa_cache_bank.toml decide --corner tt --samples 0 --schematic` |
| E2 | `signoff sim signoff/sa_cache_bank.toml decide --corner tt --samples 0 --schematic --at cload=2e-14` |
| E3 | `make review DECK=energy_load_schematic` |
| E4 | `signoff sim signoff/sa_cache_bank.toml decide --corner tt --samples 0` |
| E5 | `signoff sim signoff/sa_cache_bank.toml decide --corner tt --samples 0 --at cload=2e-14` |
| E6 | `make review DECK=energy_load_extracted` |

| Change | Netlist | Hand | Simulated | Simulated / hand | Runs |
|---|---|---|---|---|---|
| cload 10 fF to 20 fF | schematic | 10 fF × 1.44 V² = 14.40 fJ | 208.45 − 193.86 = 14.59 fJ | 1.01 | E1, E2 |
| 5 fF on X and 5 fF on Y | schematic | 2 × 5 fF × 1.44 V² = 14.40 fJ | 207.26 − 193.86 = 13.40 fJ | 0.93 | E3 |
| Charge into the added X and Y capacitors | schematic | 14.40 fJ | 14.40 fJ | 1.00 | E3 |
| cload 10 fF to 20 fF | extracted | 1.2 V × (46 fF × 0.609 V − 36 fF × 0.741 V) = 1.60 fJ | 513.45 − 511.68 = 1.77 fJ | 1.11 | E4, E5, E6 |
| 5 fF on X and 5 fF on Y | extracted | 14.40 fJ | 525.63 − 511.68 = 13.95 fJ | 0.97 | E6 |
| Charge into the added X and Y capacitors | extracted | 14.40 fJ | 14.12 fJ | 0.98 | E6 |
| EN pin, en_fj | extracted | 22.12 fJ (schematic) + 23.9 fF × 1.44 V² = 56.58 fJ | 59.52 fJ | 1.05 | E1, E4 |

The extracted hand figure for cload takes 26 fF on Q besides cload (24.5 fF of extracted wiring and about 1.5 fF of junctions), and the peaks of Q that E6 prints, 0.741 V with 10 fF and 0.609 V with 20 fF. Against the full-swing 14.40 fJ, the extracted difference is 0.12 of the hand figure, which is expected while the decision is unfinished. On the schematic the added X and Y capacitors draw exactly their C·VDD², and the rest of the amplifier draws 1.0 fJ less in that run. The cause of that 1.0 fJ was not traced.

## Kickback

The bench's kickback is the largest excursion of either bitline from its value when EN reaches 10 %, until 200 ps after EN falls. The kickback decks run the bench's circuit four times. Run 1 is the bench. Run 2 clamps pt low through a switch, so the tail never turns on and only the feedthrough of ps remains. Run 3 clamps ps high from 2.9 ns, so the switches stay open through the reset. Run 4 applies both clamps. A small-signal run then gives the common-mode capacitance of each hold node and each bitline in reset, with the switches held open.

| Run | Command |
|---|---|
| K1 | `signoff sim signoff/sa_cache_bank.toml decide --corner tt --samples 0` |
| K2 | `signoff sim signoff/sa_cache_bank.toml decide --corner tt --samples 0 --schematic` |
| K3 | `make review DECK=kickback_reset_extracted` |
| K4 | `make review DECK=kickback_reset_schematic` |

| Part of kickback_mv | Extracted (BLB) | Schematic (BL) | Runs |
|---|---|---|---|
| Bench figure | 13.69 mV | 6.43 mV | K1, K2; run 1 of K3, K4 |
| Switch feedthrough alone, run 2 | 12.33 mV (90 %) | 6.38 mV (99 %) | K3, K4 |
| Tail turning on and the decision | 1.36 mV (10 %) | 0.05 mV (1 %) | K3, K4 |
| Reset | none | none | K3, K4 |

The bench's figure is therefore the switch feedthrough on the rising edge of ps, with both bitlines pulled up. On the extracted netlist, ps crosses VDD/2 on its way down 270 ps after the window has ended, so the charge shared back at reset is outside the window. On the schematic the switches close 51 ps before the window ends, but the reset moves the bitline down, away from the upward peak, and by less. On the extracted netlist the rest arrives as the tail turns on, when pt, which couples 4.6 fF of wiring into each hold node, lifts the hold nodes by about 80 mV. That step reaches the bitline through the open switch and 0.2 fF of wiring between the hold node and its bitline.

The reset step was compared with C_hold·dV/(C_hold + C_line). The droop dV is taken as the difference from run 2, so that the switch feedthrough, which both runs share, drops out. The simulated step is the bitline's fall from the instant ps crosses VDD/2 to its lowest point before 4.2 ns in run 1, less the same interval in run 2.

| Quantity | Extracted, BL / BLB | Schematic, BL / BLB |
|---|---|---|
| C_hold by hand (M14 at 2 µm² × 15.4 fF/µm², with the hold wiring less its part to the other hold node) | 47.9 fF | 30.8 fF |
| C_hold, small-signal | 44.6 fF | 28.8 fF |
| C_line by hand (64 fF with the bitline wiring less its part to the other bitline) | 78.4 fF | 64.0 fF |
| C_line, small-signal | 79.0 fF | 64.7 fF |
| Droop of the hold node against its bitline as ps crosses VDD/2 | −4.6 / +6.1 mV | −54.9 / −48.0 mV |
| Hand step from that droop | −1.7 / +2.2 mV | −16.9 / −14.8 mV |
| Droop that the isolated hold node still has at the bitline's lowest point (run 3 less run 4) | −2.3 / +0.3 mV | −10.7 / −7.4 mV |
| Hand step from that droop | −0.8 / +0.1 mV | −3.3 / −2.3 mV |
| Simulated step, run 1 less run 2 | −1.4 / −1.7 mV | −3.4 / −2.4 mV |
| Simulated / hand, from the remaining droop | 1.8 / −19 | 1.05 / 1.08 |

On the schematic, X and Y rise from 0.5 V to 1.1 V while ps falls, and through the input devices they give most of the droop back before the switch conducts. The droop at the crossing therefore overstates the step five times, while the droop that remains gives it within 8 %. On the extracted netlist the shared charge moves each bitline by less than 2 mV, and the hand figure does not account for it. Each bitline also couples 0.1 to 0.25 fF of wiring to Q, QB, ox and oy, which move by up to 0.8 V during the reset, and that alone is worth up to 2 mV on a 79 fF line. Those couplings were not separated from the charge sharing. At the bitline's lowest point after reset, BL lies 1.3 mV below its reference and BLB 0.5 mV above it, so extending the window to the next EN rise would not change the extracted kickback at tt.

## Offset

The bench gives −4.6387 mV after a decision for Q and +1.7822 mV after one for QB. Its last bisection intervals, 24.4 µV wide, run from −4.6509 to −4.6265 mV and from 1.7700 to 1.7944 mV. Three other methods were run on the extracted netlist. Single probes with the bench's own circuit and edges, each started from dc, check the ends of the last intervals. A linear scan repeats the bench's cycle of a forcing decision, a 1 ns reset and a 2 ns probe in one long transient, so each forcing decision follows the previous probe after a reset of 3 ns or 16 ns instead of starting from dc. A variant of the scan puts two forcing decisions before each probe. A staircase of 3 ns cycles with EN high for 2 ns runs up and then down, so that going up each probe follows a decision for QB and going down one for Q. The bench's forcing decision is cut off by EN after 1 ns with Q − QB at +107 mV or −101 mV, while in the staircase the decision before the change ends with 0.33 V or −0.38 V, after a run of decisions of the same sign.

| Run | Command |
|---|---|
| O1 | `signoff sim signoff/sa_cache_bank.toml offset --corner tt --samples 0` |
| O2 | `make review DECK=offset_probes` |
| O3 | `make review DECK=offset_forced_scan` |
| O4 | `make review DECK=offset_ramp` |

| Method | After Q | After QB | Mean | History | Run |
|---|---|---|---|---|---|
| Bench bisection | −4.6387 mV | 1.7822 mV | −1.4283 mV | −6.4209 mV | O1 |
| Bench probes at the ends of the last interval | QB at −4.6509 mV, Q at −4.6265 mV | QB at 1.7700 mV, Q at 1.7944 mV | | | O2 |
| Scan, 16 ns reset, 5 µV steps | −4.6737 to −4.6687 mV | 1.8072 to 1.8122 mV | −1.4308 mV | −6.4809 mV | O3 |
| Scan, 3 ns reset, 5 µV steps | −4.6837 to −4.6787 mV | 1.8172 to 1.8222 mV | −1.4308 mV | −6.5009 mV | O3 |
| Scan, two forcing decisions, 20 µV steps | −4.7987 to −4.7787 mV | 1.9022 to 1.9222 mV | −1.4383 mV | −6.7009 mV | O3 |
| Staircase, 2 ns decisions, 0.1 mV steps | −5.4 to −5.3 mV | 2.6 to 2.7 mV | −1.35 mV | −8.0 mV | O4 |

The means and histories of the intervals are taken at their midpoints. Every method puts the offset after Q below the offset after QB, so the two figures are not swapped, and a positive offset means that BL must be higher for Q to win. The single probes confirm the bench's last intervals, each end being decided by at least 8.9 mV of Q − QB at the decision instant. The scan agrees with the bench on the mean within 3 µV, or 0.1 of the bench's last step, and puts each offset 0.03 mV further out after a 16 ns reset (0.04 mV after 3 ns). Side by side, the two therefore differ by 1.1 to 1.3 of the bench's last step, and the single probes place that difference in the state before the forcing decision, not in the search. That extra history is left by the decision before the forcing one and fades slowly. A second forcing decision of the same sign adds about 0.1 mV a side. In the staircase the history grows to −8.0 mV, against −6.4 mV in the bench, and the larger offset is −5.35 mV against the bench's −4.64 mV. The history figure therefore depends on how far the previous decisions got, and on the first layout the bench's 1 ns forcing decision gets much less far than the staircase's. The bisection itself is correct.

## Resolution

The bench runs at a 1 ps step, with the bitlines held at their levels. The schematic resolves within the 1 ns window, while the extracted netlist takes the bench's timing run with EN held high for 6 ns. Both branches were repeated at 0.25 ps with the decks below.

| Run | Command |
|---|---|
| R1 | `signoff sim signoff/sa_cache_bank.toml decide --corner tt --samples 0` |
| R2 | `signoff sim signoff/sa_cache_bank.toml decide --corner tt --samples 0 --schematic` |
| R3 | `make review DECK=resolution_step_extracted` |
| R4 | `make review DECK=resolution_step_schematic` |

| Netlist | Input | Bench, 1 ps | Deck, 1 ps | Deck, 0.25 ps | 0.25 ps / bench | Runs |
|---|---|---|---|---|---|---|
| extracted | +50 mV, Q wins | 1371.3 ps | 1371.3 ps | 1371.4 ps | 1.000 | R1, R3 |
| extracted | −50 mV, QB wins | 1381.1 ps | 1381.1 ps | 1381.1 ps | 1.000 | R1, R3 |
| schematic | +50 mV, Q wins | 417.38 ps | 417.38 ps | 417.35 ps | 1.000 | R2, R4 |
| schematic | −50 mV, QB wins | 417.38 ps | 417.38 ps | 417.35 ps | 1.000 | R2, R4 |

The winner is the output that the input's sign selects, Q for BL above BLB, in every run. A first version of the bench timed the decision in the run with floating bitlines. On the extracted netlist the bitlines were then only 41.5 mV apart when EN reached 10 % (split_ref), because the hold nodes, reconnected 0.47 ns after EN fell, were still settling from the opposite input of the forcing decision, and the resolution read 29 to 31 ps longer than at 50 mV. With the 250 ps EN edge, split_ref falls to 26.9 mV. The bench therefore takes the resolution and the energy from a run with the bitlines held, and lets them float only for the kickback.

## Node capacitance

The nodecap bench drives each of x, y, ox and oy with a 1 A ac current at 1 GHz while every other net sits on a 1 F capacitor, and takes the node's capacitance as Im(I/V)/ω. With the other nets held, the figure is the node's own total capacitance and does not depend on the frequency. If they were left free, the floating tail and the precharge devices would answer the probe, and the figure would fall as the frequency rises. Two other measurements were compared with the bench at tt on the first layout. In the first, a 5 fF capacitor to VSS was added to x, and in a second copy to oy, of the netlist that the bench had simulated. In the second, a voltage source pulls the node 10 mV down in a linear ramp while every other net is held as in the bench, and the charge that it draws during the ramp is integrated. The precharge device's share of that charge is taken out as a current that rises linearly from its value before the ramp to its settled value after it, which is 34 % of the charge with a 100 ps ramp and 5 % with a 10 ps ramp.

| Run | Command |
|---|---|
| C1 | `signoff sim signoff/sa_cache_bank.toml nodecap` |
| C2 | `mkdir -p build/check`, `sed '/^\.ends/i Ccheck x VSS 5f' $RUN/cells.spice > build/check/plus_x.spice`, then `SPICE_USERINIT_DIR=$PWD/build/review .venv/bin/python -m lilcent.wiring nodes --netlist build/check/plus_x.spice --header $RUN/header.spice --folder build/check/plus_x`, and the same for oy |
| C3 | `SPICE_USERINIT_DIR=$PWD/build/review .venv/bin/python doc/review/nodecap_charge.py $RUN NODE RAMP` for each node, with RAMP 1e-10 and 1e-11 |
| C4 | `signoff sim signoff/sa_cache_bank.toml wiring` |
| C5 | `signoff sim signoff/sa_cache_bank.toml nodecap --schematic --corner tt --out build/signoff/check_schematic` |

RUN stands for build/signoff/sa_cache_bank.sim.nodecap/spec/nodecap/tt, the folder of C1 at tt, which holds the corner's header.spice and the netlist as cells.spice. All capacitances are in fF.

| Node | Wiring (C4) | Bench (C1) | With 5 fF added (C2) | Charge, 100 ps ramp (C3) | Charge, 10 ps ramp (C3) | Charge / bench |
|---|---|---|---|---|---|---|
| x | 25.499 | 28.929 | 33.929 | 28.951 | 28.914 | 1.0008, 0.9995 |
| y | 25.545 | 28.975 | | 28.997 | 28.959 | 1.0008, 0.9995 |
| ox | 27.188 | 33.492 | | 33.508 | 33.452 | 1.0005, 0.9988 |
| oy | 27.187 | 33.492 | 38.492 | 33.507 | 33.452 | 1.0005, 0.9988 |

The added capacitor raises its node by 5.000 fF and leaves the other three unchanged, so the bench's scale and its choice of node are right. The charge agrees with the bench within 0.12 % on every node, and both ramps give x 0.046 fF less than y, as the bench does (0.158 % of the node). The ox and oy figures differ by less than 0.001 fF in every method. The wiring sum on x was repeated with awk over the same cells.spice and gives 25.499 fF.

On the schematic (C5), which has no wiring, x carries 4.03 fF and ox 8.08 fF, while the extracted figures less their wiring leave 3.43 fF and 6.30 fF. The extracted devices carry pre_layout = 0, which shortens the gate overlap (lov) in the kit's models and may account for the difference. It was not split further. Only tt and the reset bias, at which the bench measures, were checked.

## Not run

Only tt was checked. The energy and kickback checks were run at vid = +50 mV only, and the offset checks on the extracted netlist only and without mismatch. The other corners, the Monte Carlo samples of the offset bench and the decide bench's case with a 250 ps EN edge were not compared with a second method. The gate step of known size on one input, the alternative to the staircase, was not run.
