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

The table was made by the following command, after `make build`. It ran 40 ngspice runs of 34 transients each, six at once with one thread each, in 193 s.

```
.venv/bin/python scripts/pair_sensitivity.py
```

The unstepped deck alone runs in about 22 s with `make review DECK=offset_gate_step`, once `.venv/bin/python scripts/pair_sensitivity.py --netlist-only` has written its netlist. The decks and logs of every run are kept in build/pair_sensitivity.

## Results

The figures below come from the run described under Measurement, which wrote the present table from the netlist with sha256 bf24bf49794f. Offsets are given after Q / after QB, in mV.

| Pair | Device stepped | Step | Offset, no step | Offset, +step | Offset, −step | Sensitivity |
|---|---|---|---|---|---|---|
| input | M1 | 5 mV | 0.0000 / 0.0000 | −4.9805 / −4.9561 | +4.9561 / +4.9805 | 0.996 |
| latch_n | M3 | 5 mV | 0.0000 / 0.0000 | −8.1299 / −8.1055 | +8.2031 / +8.2275 | 1.65 |
| latch_p | M5 | 5 mV | 0.0000 / 0.0000 | −1.1230 / −1.0986 | +1.1230 / +1.1230 | 0.225 |
| precharge_out | M8 | 50 mV | 0.0000 / 0.0000 | +1.0498 / +1.0742 | −1.3428 / −1.3184 | 0.0269 |
| precharge_xy | M10 | 50 mV | 0.0000 / 0.0000 | +0.2197 / +0.2441 | −0.2686 / −0.2686 | 0.00537 |
| switch | M12 | 50 mV | 0.0000 / 0.0000 | +0.1953 / +0.2197 | −0.1953 / −0.1953 | 0.00439 |
| hold | M14 | 50 mV | 0.0000 / 0.0000 | −0.1465 / −0.1221 | +0.1465 / +0.1709 | 0.00342 |
| inverter_n | M16 | 50 mV | 0.0000 / 0.0000 | +0.4639 / +0.4639 | −0.6104 / −0.6104 | 0.0122 |
| inverter_p | M18 | 50 mV | 0.0000 / 0.0000 | −1.8555 / −1.8311 | +2.3926 / +2.4170 | 0.0483 |

Every sensitivity is resolved, so no entry is a bound. The B devices (M2, M4, M6, M9, M11, M13, M15, M17 and M19) mirrored their A devices within one grid step.

The input device gives 0.996, against 0.99 in the planning runs. The latch NMOS gives 1.65, where the planning runs gave 1.98 and the first review read 10.2 mV for a 5 mV latch step, twice an input device's (doc/design_review.rst, O1). In this run the same step moves the offset by 8.11 to 8.23 mV, against 4.96 to 4.98 mV for the input device, which is 1.63 to 1.66 times the input device's shift in the same search at the same sign. The measured 1.65 therefore falls short of the planned figure by 0.33, or 17 %. The planning schematic has the device sizes of this one, but EN drives its tail and switches directly, without the phase generator, and its testbench differs from the offset bench. The cause of the difference was not traced, and 1.65 is the figure that holds for this schematic.

## Linearity

The pairs recorded at 50 mV were also measured at 5 mV. There precharge_xy, switch and hold move the offset by one grid step only, inverter_n and precharge_out by two to five, and inverter_p by eight or nine.

| Pair | +5 mV | −5 mV | Largest change at 5 mV, per mV | Slope at ±50 mV | Recorded |
|---|---|---|---|---|---|
| precharge_out | +0.0977 / +0.1221 | −0.1221 / −0.1221 | 0.0244 ± 0.0049 | 0.0239 | 0.0269 |
| precharge_xy | +0.0244 / +0.0244 | −0.0244 / −0.0244 | 0.0049 ± 0.0049 | 0.0049 | 0.00537 |
| switch | 0.0000 / +0.0244 | −0.0244 / 0.0000 | 0.0049 ± 0.0049 | 0.0039 | 0.00439 |
| hold | −0.0244 / 0.0000 | 0.0000 / +0.0244 | 0.0049 ± 0.0049 | 0.0029 | 0.00342 |
| inverter_n | +0.0488 / +0.0732 | −0.0732 / −0.0488 | 0.0146 ± 0.0049 | 0.0107 | 0.0122 |
| inverter_p | −0.2197 / −0.1953 | +0.1953 / +0.2197 | 0.0439 ± 0.0049 | 0.0425 | 0.0483 |

The slope at ±50 mV is the magnitude of the difference of the +step and −step results after Q, divided by 100 mV. At 50 mV the output precharge pair and both inverter pairs respond 23 to 32 % more to −step than to +step in both searches, so their response has a square term. The precharge_xy pair responds 22 % more to −step after Q and 10 % more after QB. For switch and hold the two signs differ by at most two grid steps in one search and not at all in the other. The recorded figure takes the larger side and lies above the slope for every pair. A floorplan gradient puts only a few mV across a pair, and there the inverter_p figure at 5 mV (0.0439) agrees with its slope at 50 mV (0.0425) within the 0.0049 resolution of the 5 mV step. The recorded 0.0483 is 10 % above the 5 mV figure, so the budget below errs on the safe side.

## Floorplan budget

The six non-critical pairs add up to 0.101 mV per pitch of centroid distance.

| Pair | Sensitivity | Shift at D = 1 pitch | D that alone takes the 0.05 mV |
|---|---|---|---|
| inverter_p | 0.0483 | 0.048 mV | 1.0 pitch |
| precharge_out | 0.0269 | 0.027 mV | 1.9 pitches |
| inverter_n | 0.0122 | 0.012 mV | 4.1 pitches |
| precharge_xy | 0.00537 | 0.005 mV | 9.3 pitches |
| switch | 0.00439 | 0.004 mV | 11 pitches |
| hold | 0.00342 | 0.003 mV | 15 pitches |

The output inverter PMOS pair and, after it, the output precharge pair set the floorplan. Mirrored centroids lie at least one pitch apart, and at one pitch inverter_p alone takes 0.048 of the 0.05 mV, so it has to be placed in common centroid. At one pitch each the six pairs would take 0.101 mV, so they cannot all be mirrored. With inverter_p in common centroid, the other five mirrored one pitch apart still take 0.052 mV, which is over the budget, so a second pair has to be placed in common centroid as well. With precharge_out also in common centroid, the remaining four take 0.025 mV at one pitch each. In the first layout every pair other than the input pair is a cross-coupled quad, and every device has its centroid on the axis halfway between its two bands, so D is zero for every pair in x and in y.

## Limits

The figures hold for the schematic at tt and 27 °C, at the bench's common mode of VDD − 25 mV, and for the sizing in specs/cache_bank.sizes.yaml. A gate step models a threshold difference only, so a gradient in mobility or in the layout's own wiring is not covered. The gradient bench on the extracted netlist, with sources on every device of every pair, remains the check of the drawn block. tests/test_pair_sensitivity.py fails when the netlist, the bench or the deck no longer matches the digests in the table, and the table must then be generated again.
