# Floorplan of sa_cache_bank

The block is a stack of device rows about one vertical axis, drawn by `lilcent build specs/cache_bank.yaml` from the sizes in specs/cache_bank.sizes.yaml. Every finger is a separate ng = 1 instance of the kit's nmos or pmos PCell. lilcent/strips.py lays a row of fingers with shared diffusions, lilcent/floorplan.py decides which strip goes in which row, lilcent/place.py places the rows and stacks them, lilcent/route.py, lilcent/ports.py and lilcent/supplies.py route the core, the trunks and the supplies, lilcent/generator.py routes the phase generator on a grid, and lilcent/draw.py writes the GDS. `layout.plan()` returns the routing without drawing it, and `layout.estimate()` gives the area and the routed length of every net, so a candidate sizing can be judged before its device cells exist.

![layout](sa_cache_bank.png)

The picture is drawn by `make png`.

## Rows

The rows follow the kit's sense-amplifier cell in their order: the switches with the hold capacitors at the bitline edge, the input pair directly under the latch NMOS quad, the latch PMOS quad over it, and the output inverters and the phase generator at the output edge.

| Row, bottom to top | Region | Contents | Form |
|---|---|---|---|
| switch | NWell at the bitline edge | M12 and M13, two fingers a side sharing the bitline diffusion | a half and its image |
| hold | open | hold capacitors M14 M14 M15 M15 | centred strip |
| tail | p+ ring | M7, four fingers with the tail diffusion at both ends and in the middle | centred strip |
| input_1, input_2 | p+ ring | the input pair as BBAA over AABB, one dummy at each outer end | each row a half and its image |
| latch_n_1, latch_n_2 | p+ ring | the latch NMOS quad, M3 and M4 with a break at the axis | each row a half and its image |
| precharge_xy | NWell | M11 M11 M10 M10 | centred strip |
| latch_p_1, latch_p_2 | NWell | the latch PMOS quad with the ox and oy precharge devices at its ends | centred strip with side pairs |
| inverter_p | NWell | M18 and M19 as ABB and its image AAB (A is M18, on ox) | a half and its image |
| inverter_n | open | M16 and M17 as AB under the PMOS row's outer two positions, and its image | a half and its image |
| generator_nmos, generator_pmos | open, and an NWell of its own | the phase generator, its segments in the order that keeps its nets shortest | packed |

A row drawn as a half and its image is mirrored about the axis with the two sides of every pair exchanged, so x and y, ox and oy, the hold nodes and the outputs are exact images in every such row. The two rows of the input pair and of each latch quad abut. The p+ ring encloses the tail, the input pair and the latch NMOS quad, and the precharge row of x and y lies between the ring and the latch PMOS quad; it is the one row that the plan's order does not have, because x and y need a PMOS precharge and the latch PMOS rows have no room left beside them.

The inverter rows are the only rows whose pairs are both mirror images and centred on the axis. A half of two M18 fingers and its image of two M19 fingers put the two PMOS centroids 1.53 um apart, and with the inverter PMOS pair's sensitivity of 0.047 mV per mV (doc/layout/sensitivities.md) that alone is 0.11 mV under a gradient of 1 mV per 0.63 um pitch, against the 0.05 mV bound of all non-critical pairs together. With three fingers a device, ABB and its image AAB give both devices the same centroid. The PMOS fingers are 0.33 um wide (0.99 um each, against 1.0 um in the hand sizing) and the NMOS fingers 0.3 um (0.6 um each, against 0.5 um), so that both rows have the same 0.51 um pitch and every NMOS gate lies on the PMOS gate of its net. The NMOS pair's centroids stand one position apart, 0.0095 mV of the bound.

## Routing

Each latch node is joined in Metal1 and Metal2 within its rows. The latch outputs run on four Metal3 columns (ox at −0.765 um and +0.255 um, oy at their images), the inner two only within each quad, and each quad crosses ox and oy once in Metal4, with the lower jumper ox in the NMOS quad and oy in the PMOS quad. x and y cross once in Metal4 over the lower input row, and the hold nodes once over the hold capacitors. The inverters' gates are contacted at one level between their rows. On each side one output's single gate line is joined in Metal2 to its outer column, and the other output's two neighbouring lines are joined in Metal1 to its inner column, which rises from the PMOS quad. Q and QB cross once in Metal4, Q at the PMOS row's strap and QB at the NMOS row's, and climb over the generator in Metal5 to Metal2 pins on the output edge. The tail phase pt comes down the axis in Metal5 to the tail, the precharge row and the PMOS quad, whose branch runs halfway between the quad's two jumpers, and the switch phase ps comes down in a Metal5 pair beside it to the switch gates.

A jumper that lies over its twin sees the Metal4 below it and the twin the Metal4 above it. On the first run of this form the extracted coupling of ox to x and of oy to pt differed by 0.02 to 0.04 fF from their images for that reason, which put the systematic offset at −8 to −11 mV whichever jumper lay lower. A Metal4 screen on VDD across the block in every gap of 0.8 to 2 um between two Metal4 groups (lilcent/supplies.py) leaves each jumper only its twin, and the systematic offset came to −0.5 mV, and to 0.76 mV with the inverter rows described above. The orientations of the crossings were chosen from runs of fifteen of their sixteen combinations without screens and six with them, all with the inverter rows' first form. With the screens in place, turning the hold nodes' crossing moved the offset by 0.3 mV, the PMOS quad's by 1.9 mV and the NMOS quad's by 3.0 mV.

EN enters at the top edge, beside Q and QB, and not at the bottom as the plan has it: the generator sits at the output edge, and an EN pin at the bottom would run the length of the block beside the bitline columns.

## Measured

The figures come from `signoff run signoff/sa_cache_bank.toml` on this layout (2026-12-25), against the first compact floorplan's run of the same day.

| Figure | First compact floorplan | This layout |
|---|---|---|
| Area (signoff's bounding box) | 371.5 um2 | 142.3 um2 (6.73 by 21.15 um) |
| Wiring in all | 107 fF | 66.0 fF |
| Wiring on x / y | 10.9 / 11.7 fF | 4.39 / 4.37 fF |
| Wiring on ox / oy | 12.0 / 12.5 fF | 9.60 / 9.60 fF |
| Wiring on hbl / hblb | 7.1 / 6.7 fF | 7.46 / 7.42 fF |
| Wiring on Q / QB | 12.3 / 13.2 fF | 3.72 / 3.60 fF |
| Bitline coupling to pt, ps and EN | 1.00, 0.78 and 0.53 fF | 0, 0.12 and 0 fF |
| Routed length of x / ox | | 21.9 / 32.6 um |
| Resolution, tt | 925 and 937 ps | 741 and 744 ps |
| Resolution, all corners | 705 to 1393 ps | 573 to 1015 ps |
| Energy, all corners | | 191 to 209 fJ |
| Kickback, all corners | 38.3 to 39.8 mV | 7.1 to 7.8 mV |
| Kickback with a 250 ps EN edge, ff_hot | 38.8 to 39.0 mV | 7.83 mV |
| Systematic offset, tt | −1.22 mV | 0.76 mV |
| Offset sigma, 40 samples at tt | 33.7 mV | 31.0 mV |
| Offset sigma, 500 samples at tt (`make mc`, doc/offset) | | 35.7 mV, mean −0.19 mV, all 500 inside ±100 mV |

The schematic resolves in 428 ps at tt (`signoff sim signoff/sa_cache_bank.toml decide --corner tt --schematic`, 2026-12-25), so the extracted figure is 1.74 times the schematic's, against the 1.3 that the floorplan aims for. One offset search takes 10.8 s on this extraction at tt (21.7 s for the bench's two searches, ngspice on one core), against 13.6 s on the first layout.

The build routes in about 10 s, most of it in the generator's grid router, and the search over the generator's segment orders takes about 2.5 s of that.

## Breaks at narrow and long fingers

A diffusion break is two positions at L = 0.13 um with fingers of at least 0.3 um, and less than two elsewhere (1.89 pitches at 0.25 um fingers, 1.81 at L = 0.25 um), so `strips.break_positions` pads every break to the next whole position, never fewer than two. tests/test_strips.py builds strips with a break at 0.25 um fingers, at L = 0.25 um and at both, and checks that the positions are whole and the activs 0.21 um apart. scripts/break_strips.py draws the three strips with the kit's PCells, and `signoff run break_strips.toml --only drc` on them (2026-12-25) found no spacing error at the breaks (Act.b, Gat.b, Cnt.b, M1.b). It found the unrouted fingers' own metal and poly under their area rules (M1.d, Gat.e) and no substrate tie within 20 um (LU.b), which the block's routing and ring provide, so the strips are not DRC-clean as drawn. The block itself has breaks at 0.25 um fingers between the halves of the switch row and at L = 0.25 um between the halves of each input row, and passes DRC.

## Where it falls short

The latch outputs still carry 9.6 fF each, against 2.5 fF. A windowed extraction of each quad gives about 1.4 to 1.9 fF between ox and oy inside it, where both outputs' gate contacts and Metal2 stubs face each other across the gate channel and each quad's inner columns run 0.51 um from the other output's outer column, and the PMOS quad adds 1.9 fF to VDD. ox runs 32.6 um, against a budget of 15 um, because it reaches from the NMOS quad past the precharge row and the PMOS quad to the inverters. x and y face each other 0.51 um apart across the NMOS quad's break and 0.63 um apart across the input rows', and the screens add about 0.3 fF of VDD to each. Resolution and energy stay well over their rows with the first sizing. These rows stand on signoff/pending with their figures.
