# Gate-step sensitivities of the matched pairs

A threshold difference between the two devices of a matched pair moves the input offset by the pair's sensitivity times that difference. A linear gradient of g per pitch gives a pair whose centroids lie D pitches apart a difference of g·D, so the pair shifts the offset by S·g·D. The critical pairs (input, latch NMOS, latch PMOS) are placed in common centroid, where D is zero. The other pairs (precharge, switches, hold capacitors and output inverters) may be mirrored about the block's axis, and the floorplan must keep the sum of S·D over them below 0.05 mV at g = 1 mV per pitch.

specs/cache_bank.sensitivities.yaml holds S for every matched pair of the circuit, one flow mapping per pair, for the layout code to read. Its first line names the generator and the digests of the netlist, the offset bench and the review deck it was made from.

| Key | Unit | Meaning |
|---|---|---|
| device | | the device whose gate was stepped, on every finger (the A device of the pair) |
| step_mv | mV | the gate step, applied once as +step and once as −step |
| sensitivity | mV/mV | the largest offset change of either search at either sign, divided by the step |
| resolution | mV/mV | one grid step of the offset search divided by the step |
| bound | | true where the change was at most one grid step, in which case sensitivity is an upper bound |

## Measurement

The figures come from the offset bench (benches/offset.sp) on the schematic netlist at tt and 27 °C. scripts/pair_sensitivity.py copies the netlist to build/review/sa_cache_bank_gate_step.spice with a voltage source in series with the gate of every finger of every matched device, valued by the parameter step_mN of its device. The deck doc/review/offset_gate_step.sp includes that netlist and the bench unchanged, and the script runs it with one parameter set at a time. With every step at 0 the deck gives 0.0000 mV after Q and after QB, as `signoff sim signoff/sa_cache_bank.toml offset --corner tt --samples 0 --schematic` does.

A positive step raises the gate above its net, which for the stepped device is the same as a threshold shift of the opposite sign. Each run gives the bench's two searches, after a decision for Q and after one for QB. Their last bisection interval is 24.4 µV wide and each result lies within half of it, so a difference of two results is known to ±24.4 µV. That is 0.0049 of a 5 mV step and 0.00049 of a 50 mV step.

Every pair is stepped first by ±5 mV. A pair that moves either search by less than 10 grid steps (0.244 mV) at 5 mV is stepped again by ±50 mV, and the 50 mV figure is recorded. As a check, the B device of every pair is then stepped by +step. The schematic is symmetric, so the B device must give the A device's offsets with their sign changed and the two searches exchanged, within one grid step, and the script fails otherwise.

The table was made by the following command, after `make build`. It ran 40 ngspice runs of 34 transients each, six at once with one thread each, in 240 s.

```
.venv/bin/python scripts/pair_sensitivity.py
```

The unstepped deck alone runs in about 22 s with `make review DECK=offset_gate_step`, once `.venv/bin/python scripts/pair_sensitivity.py --netlist-only` has written its netlist. The decks and logs of every run are kept in build/pair_sensitivity.

## Results

Offsets are given after Q / after QB, in mV.

| Pair | Device stepped | Step | Offset, no step | Offset, +step | Offset, −step | Sensitivity |
|---|---|---|---|---|---|---|
| input | M1 | 5 mV | 0.0000 / 0.0000 | −4.9805 / −4.9561 | +4.9561 / +4.9805 | 0.996 |
| latch_n | M3 | 5 mV | 0.0000 / 0.0000 | −8.7402 / −8.7158 | +8.8379 / +8.8379 | 1.77 |
| latch_p | M5 | 5 mV | 0.0000 / 0.0000 | −1.1719 / −1.1475 | +1.1719 / +1.1719 | 0.234 |
| precharge_out | M8 | 50 mV | 0.0000 / 0.0000 | +0.3418 / +0.3418 | −0.5127 / −0.4883 | 0.0103 |
| precharge_xy | M10 | 50 mV | 0.0000 / 0.0000 | +0.1221 / +0.1221 | −0.1465 / −0.1465 | 0.00293 |
| switch | M12 | 50 mV | 0.0000 / 0.0000 | +0.1953 / +0.2197 | −0.1953 / −0.1953 | 0.00439 |
| hold | M14 | 50 mV | 0.0000 / 0.0000 | −0.1465 / −0.1465 | +0.1465 / +0.1709 | 0.00342 |
| inverter_n | M16 | 50 mV | 0.0000 / 0.0000 | +0.3662 / +0.3662 | −0.4883 / −0.4639 | 0.00977 |
| inverter_p | M18 | 50 mV | 0.0000 / 0.0000 | −1.9287 / −1.9043 | +2.4414 / +2.4658 | 0.0493 |

Every sensitivity is resolved, so no entry is a bound. The B devices (M2, M4, M6, M9, M11, M13, M15, M17 and M19) mirrored their A devices within one grid step.

The input device gives 0.996, against 0.99 in the planning runs. The latch NMOS gives 1.77, where the planning runs gave 1.98 and the first review read 10.2 mV for a 5 mV latch step, twice an input device's (doc/design_review.rst, O1). Here the same step moves the offset by 8.74 to 8.84 mV, 1.76 to 1.78 times the input device's shift. The measured 1.77 therefore misses the planned figure by 11 %. The planning schematic has the device sizes of this one, but EN drives its tail and switches directly, without the phase generator, and its testbench differs from the offset bench. The cause of the difference was not traced, and 1.77 is the figure that holds for this schematic.

## Linearity

The pairs recorded at 50 mV were also measured at 5 mV. There most of them move the offset by one or two grid steps only.

| Pair | +5 mV | −5 mV | Largest change at 5 mV, per mV | Slope at ±50 mV | Recorded |
|---|---|---|---|---|---|
| precharge_out | +0.0244 / +0.0488 | −0.0488 / −0.0244 | 0.0098 ± 0.0049 | 0.0085 | 0.0103 |
| precharge_xy | 0.0000 / +0.0244 | −0.0244 / 0.0000 | 0.0049 ± 0.0049 | 0.0027 | 0.00293 |
| switch | +0.0244 / +0.0244 | −0.0244 / −0.0244 | 0.0049 ± 0.0049 | 0.0039 | 0.00439 |
| hold | −0.0244 / 0.0000 | 0.0000 / +0.0244 | 0.0049 ± 0.0049 | 0.0029 | 0.00342 |
| inverter_n | +0.0244 / +0.0488 | −0.0488 / −0.0244 | 0.0098 ± 0.0049 | 0.0085 | 0.00977 |
| inverter_p | −0.2197 / −0.1953 | +0.2197 / +0.2197 | 0.0439 ± 0.0049 | 0.0437 | 0.0493 |

The slope at ±50 mV is the difference of the +step and −step results after Q, divided by 100 mV. At 50 mV the output precharge pair and both inverter pairs respond 27 to 50 % more to −step than to +step, so their response has a square term. The recorded figure takes the larger side and lies above the slope for every pair. A floorplan gradient puts only a few mV across a pair, and there the inverter_p figure at 5 mV (0.0439) agrees with its slope at 50 mV (0.0437).

## Floorplan budget

The six non-critical pairs add up to 0.080 mV per pitch of centroid distance.

| Pair | Sensitivity | Shift at D = 1 pitch | D that alone takes the 0.05 mV |
|---|---|---|---|
| inverter_p | 0.0493 | 0.049 mV | 1.0 pitch |
| precharge_out | 0.0103 | 0.010 mV | 4.9 pitches |
| inverter_n | 0.00977 | 0.010 mV | 5.1 pitches |
| switch | 0.00439 | 0.004 mV | 11 pitches |
| hold | 0.00342 | 0.003 mV | 15 pitches |
| precharge_xy | 0.00293 | 0.003 mV | 17 pitches |

The output inverter PMOS pair, not the switches, sets the floorplan. Mirrored centroids lie at least one pitch apart, and at one pitch inverter_p alone takes 0.049 of the 0.05 mV, so it has to be placed in common centroid. At one pitch each the six pairs would take 0.080 mV, so they cannot all be mirrored. With inverter_p in common centroid, the other five mirrored one pitch apart take 0.031 mV. The switches of this sizing (two 0.25/0.13 µm fingers each) give 0.026 mV when mirrored 5.9 pitches apart, where a hand estimate for 1 µm switches and a 45 fF hold node gave about 0.15 mV. In the first layout every pair other than the input pair is a cross-coupled quad, and every device has its centroid on the axis halfway between its two bands, so D is zero for every pair in x and in y.

## Limits

The figures hold for the schematic at tt and 27 °C, at the bench's common mode of VDD − 25 mV, and for the sizing in specs/cache_bank.sizes.yaml. A gate step models a threshold difference only, so a gradient in mobility or in the layout's own wiring is not covered. The gradient bench on the extracted netlist, with sources on every device of every pair, remains the check of the drawn block. tests/test_pair_sensitivity.py fails when the netlist, the bench or the deck no longer matches the digests in the table, and the table must then be generated again.
