# Gradient offset and layout invariants

A gradient across the die (oxide thickness, doping, temperature) shifts every finger's threshold by an amount set by its position. The layout cancels it by giving the two devices of each pair one centroid. The project measures what is left on the extracted netlist by putting one gate source on every finger of every matched device, valued from the position of that finger in the GDS that ships, and by reading the pair geometry back from that GDS.

## Facts

The facts step of `lilcent build` (lilcent/facts.py, with the KLayout script lilcent/klayout/facts.py) reads build/gds/sa_cache_bank.gds with KLayout's netlist extraction and writes build/sa_cache_bank/facts.json. The layout is flattened first, because the MOS extractor dropped a device of the phase generator from the hierarchical read. The step fails unless every gate drawn over Activ becomes a device.

| Field | Contents |
|---|---|
| fingers | type, gate, source and drain nets (source and drain may be exchanged), W and L, gate centre in nm, the Activ island it sits on, the schematic device it belongs to, and whether it is a dummy |
| x, y | the gate centre in pitches from the centre of the block's bounding box |
| pitch_nm | the input pair's gate pitch (630 nm), the unit of every position |
| pairs | the matched pairs and their devices |
| rings | every tap island, with its net and its holes |
| gds_sha256 | the digest of the GDS it was read from |

A finger belongs to a schematic device when its type, gate and diffusion nets are that device's. A dummy is a finger of no device whose gate and one diffusion are on VSS (nmos) or VDD (pmos). Every net of a matched pair carries a label in the top cell (hbl, hblb, x, y, tail, ox, oy, pt, ps and the ports), so that the names agree with signoff's extracted netlist. On this layout the step finds 75 fingers: the 42 fingers of the 18 matched devices, the 4 tail fingers, 12 dummies and the 17 fingers of the phase generator.

## Gradient bench

`python -m lilcent.gradient` is a command bench of signoff (benches gradient and gradient_y in signoff/sa_cache_bank.toml). It refuses a facts.json that is missing, garbled or read from another GDS than build/gds/sa_cache_bank.gds, and a matched device whose finger count in facts.json differs from the number of devices on its nets in $SIGNOFF_NETLIST. Each such device of the extracted netlist gets a source in series with its gate, worth −g·p for nmos and +g·p for pmos, where p is the finger's position along x or y, so that a threshold grows in magnitude along the gradient on both device types. The offset search of benches/offset.sp then runs with g = 0 and with g = 1 mV a pitch, both after a decision for Q and after one for QB, on one ngspice thread each. The search's grid is made three bits finer here (3 µV), because the bench's own 24.4 µV grid is a quarter of the 0.1 mV limit. shift_mv is the larger of the two histories' shifts.

| Row | Limit | Figure (signoff sim, tt, 2026-12-26) |
|---|---|---|
| gradient_shift (specification), along x | within ±0.1 mV | 0.0183 mV |
| gradient_shift_y (project), along y | within ±0.1 mV | −0.0214 mV |

The input pair, both latch pairs and the inverters' PMOS pair have coinciding centroids, so the shift along x comes from the mirrored pairs. `layout.gradient_bounds` bounds their shifts as each pair's gate-step sensitivity (doc/layout/sensitivities.md) times its centroid distance, 0.0465 mV in all along x and 0 along y (tests/test_layout.py::test_non_critical_pairs_stay_under_their_bound holds it under 0.05 mV), and the bench measures less than half of the x bound. Along y the searches after Q and after QB move by +0.0214 and −0.0214 mV, so the y gradient changes their difference (the history) and not their mean. It acts through the thresholds that every device of a row shares, which no pair's centroid cancels.

tests/test_gradient.py compares the bench with a hand figure. With the input pair placed AAAABBBB (M1 at positions 0 to 3, M2 at 4 to 7, every other finger at 0) on the schematic at tt, M2's thresholds sit 4 mV above M1's on average, which the offset answers with BLB above BL, so the shift by hand is −4 mV times the input pair's gate-step sensitivity of 0.996, or −3.98 mV. The bench gives −3.973 mV (pytest run, 2026-12-26). A factor of 2 or a reversed sense fails the test.

The lesson's three placements under linear and quadratic gradients, run on the cache-bank pair of this kit, are in gradient_study.md. The kit's models carry no length-of-diffusion effects (stress.md), so the dummies are drawn for the etch and the neighbours, and no simulation here shows them.

## Layout invariants

`python -m lilcent.invariants` is a command bench with no corners. The pairs that each row judges are named on its command line in signoff/sa_cache_bank.toml, not in the spec under test. It first checks facts.json against $SIGNOFF_NETLIST, device by device, so that KLayout's and Magic's extractions agree on every matched device's finger count.

| Row | Limit | Pairs | Figure (2026-12-26) |
|---|---|---|---|
| unequal_pairs: pairs whose devices differ in finger count, W or L, or whose device has no finger on its nets | 0 | every matched pair | 0 |
| centroid_offset: largest distance between the two centroids, in x or in y, computed exactly | 0 nm | input, latch_n, latch_p, inverter_p | 0 nm |
| dummies: fewest dummies at an end of a row | at least 1 | input, latch_n, latch_p | 1 |
| ring: pairs not inside the hole of one closed p+ ring on VSS | 0 | input, latch_n | 0 |

A row's ends are its outermost fingers. The break at the axis of each half-and-image row is not an end, and it faces a finger of each device.

## Planted faults

Each fault is a patch in tests/cases, whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project, runs the build (devices, place and facts again) and expects the named item to fail. `.ci/run` on a clean clone (2026-12-26) caught all four entries in 37 s, the builds running at once. The figures in the last column come from runs of the same patches in copies of the project on that day (`signoff sim` of the offset and invariants benches, and `signoff run --only lvs`).

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| one M1 finger drawn with a notch that halves its channel, with the schematic following | fault_half_width_finger.patch | systematic_offset | 28.1 mV against ±2 mV |
| the input rows' dummies dropped | fault_no_dummies.patch | dummies | 0 against at least 1 |
| the p+ ring not drawn | fault_no_ring.patch | ring | 2 pairs outside a ring |
| a Metal2 bar from Q's pin to QB's | fault_q_short.patch | lvs | Q, QB and EN shorted |

The input pair placed AAAABBBB and the latch NMOS pair placed one pitch apart are not built. The router draws the input rows and the quads only in their mirrored forms, so both patches that were tried left shorts between x, y and the hold nodes, and moving the upper quad row is refused by `route.check_planar`. signoff/pending holds the three entries with what was tried.
