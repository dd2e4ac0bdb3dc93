# First layout of sa_cache_bank

The first layout is built from the first sizing in specs/cache_bank.sizes.yaml by `lilcent build specs/cache_bank.yaml`. It is 24.40 µm wide and 54.90 µm tall, 1339.6 µm² as measured by `signoff run signoff/sa_cache_bank.toml` on 2026-12-25, against the specification's 150 µm². DRC and LVS are clean in that run, and the area row stands on signoff/pending.

![layout](sa_cache_bank.png)

The picture is drawn by `make png` (KLayout, scripts/layout_png.py).

## Floorplan

The layout is mirror symmetric about a vertical axis through the middle of the block. Every matched pair is drawn so that its A device on one side of the axis faces its B device on the other, and the routing of each side is the mirror image of the other with the two nets of every pair exchanged. The nets x and y, ox and oy, hbl and hblb, BL and BLB, and Q and QB therefore carry the same wiring and see the same neighbours. Every finger is a separate ng = 1 instance of the kit's nmos or pmos PCell.

The block is a stack of bands, from bottom to top.

| Band | Contents | Drawn as |
|---|---|---|
| balance | the balance strip of the input pair | centred on the axis |
| input | the ABBAABBA strip of M1 and M2, and one tail finger (M7) on each side of it | centred on the axis |
| n1, n2 | the latch NMOS (M3, M4) across the axis, and the output inverter NMOS and hold capacitor halves beside it | mirrored quads |
| straps | Metal2 straps that join the two halves of ox, oy, Q, QB, BL and BLB, between VSS shields | mirrored |
| p1, p2 | the input switches (M12, M13) across the axis, and the latch PMOS with the output inverter PMOS, and the two precharge pairs, beside them | mirrored quads |
| pgen, ngen | the phase generator, with one finger of every gate on each side of the axis | mirrored |

The balance and input bands sit inside a closed p+ guard ring whose bottom side is the VSS rail. The PMOS bands sit in one NWell inside a closed n+ ring, whose top side is a VDD rail, and the NMOS generator band sits above the well, below a second VSS rail at the top edge.

Each pair other than the input pair is a cross-coupled quad. In band n1, M3 is left of the axis and M4 right of it, and in band n2 the two are exchanged at the same x. Pairs placed beside the axis are split in the same way: M16 sits left in n1 and right in n2, and M17 the reverse. Every device's two fingers therefore have their centroid on the axis and halfway between the two bands. Each strip has a dummy at each end. A pair whose devices have no common net (the latch NMOS and the input switches) has a diffusion break on the axis, with each drain facing its dummy.

Each band has a channel below it for source and drain nets and one above it for gate nets. Metal1 rises from each diffusion column and gate contact to a Metal2 track in its channel, and Metal3 columns join the channels. A net of a pair has one column on each side of the axis, and each column's image is the partner's other column. The A sides of the pairs keep one slot between their two columns, because two nets of a pair side by side would slow the latch by twice their coupling. A net that maps onto itself (pt, ps, tail and the generator's nets) has its two halves joined once across the axis. EN runs on the axis itself. A dummy's gate is tied in Metal1 over the outer diffusion of its strip.

## Input strip

The input pair is placed as ABBAABBA with one dummy at each end, at a gate pitch of 0.63 µm (L = 0.25 µm). Neighbouring fingers share a diffusion, so the strip reads x, tail, y, tail, x, tail, y, tail, x from left to right, and the dummies' outer diffusions and gates are on VSS. Both ends of the strip are drains of M1, so x has three diffusions, y has two, and the two dummies load x alone. The balance strip, two dummies sharing one diffusion on y, carries the same junction and the same dummy gate overlap on y. The strip maps onto itself under the mirror, not onto its partner, so x and y are routed there as whole tracks of equal span between two VSS shields, and the balance band carries an x track beside its y track.

## Measured after extraction

The review decks in doc/review were run on the netlist that this signoff run extracted, each by `make review DECK=NAME` for doc/review/NAME.sp (ngspice 45, 2026-12-25). The signoff run must come first, because it writes the extracted netlist to build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice. offset_mirrored.sp reads the copy that `python3 doc/review/symmetrize.py build/signoff/sa_cache_bank/netlists/sa_cache_bank.spice build/review/sa_cache_bank_mirrored.spice` writes.

| Run | Deck | Result |
|---|---|---|
| Systematic offset at tt | offset_extracted.sp | −1.48 mV |
| Same, with the wiring capacitance made exactly mirror symmetric | symmetrize.py, offset_mirrored.sp | −0.001 mV |
| Resolution at tt, 50 mV, EN held high for 4 ns | resolution_extracted.sp | 1362 ps (Q) and 1372 ps (QB) |
| Tail phase at tt | resolution_extracted.sp | pt crosses 0.6 V 332 ps after EN |
| Phase non-overlap at tt, EN high for 1 ns | decide_extracted.sp | 128 ps on the rising edge and 316 ps on the falling edge, with ps rising 204 ps and falling 471 ps after EN |

The residual −1.48 mV comes from the input strip, where x and y are routed as two different self-symmetric nets. A first layout that was not mirror symmetric gave an offset beyond the +100 mV end of the search window, because x coupled 2.6 fF to oy where y coupled 0.6 fF to ox.

Note that both offset searches decide each probe by the sign of Q − QB at 2.03 ns, when the extracted latch has not resolved and Q and QB are both near 0.1 V. Their last probes therefore rest on differences of a few tens of microvolts, and −1.48 mV is not a measurement. The offset bench, which decides after a 2 ns window and checks that probes 5 mV either side are decided, gives −4.64 mV after a decision for Q and +1.78 mV after one for QB (doc/benches/benches.md).

The wiring is heavy: ox and oy carry 27.2 fF each, x and y 25.5 fF, hbl and hblb 20.5 fF, pt 27.2 fF and ps 26.6 fF, against a few femtofarads of device capacitance on the schematic. The resolution time is therefore more than three times the schematic's 420 ps. The latch core spans four bands and a strap band, about 25 µm from n1 to p2, and every net has its own track in each channel and its own pair of columns.

## Where the area goes

The block holds 118 fingers, of which 44 are dummies. The dummies hold 9.9 µm² of gate area against 10.3 µm² in the active devices, and the eight hold-capacitor dummies (1 µm by 1 µm each) take most of it. The channels take about two thirds of each band's height. The sizing study decides the device count and sizes, and the floorplan must be compacted with it. The area, resolution and energy rows stay on signoff/pending until then.
