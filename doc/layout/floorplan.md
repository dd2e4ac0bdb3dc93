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
| latch_n_1, latch_n_2 | p+ ring | the latch NMOS quad, M3 and M4 with a break at the axis; the drains outer in the lower row (ox, oy) and inner in the upper row | each row a half and its image |
| precharge_xy | NWell | M11 M11 M10 M10 | centred strip |
| latch_p_1, latch_p_2 | NWell | the latch PMOS quad in the NMOS quad's form, M5 and M6 with a break at the axis, the drains outer in the lower row and inner in the upper row, and the ox and oy precharge devices at its ends | each row a half and its image, with side pairs |
| inverter_p | NWell | M18 and M19 as ABB and its image AAB (A is M18, on ox) | a half and its image |
| inverter_n | open | M16 and M17 as AB under the PMOS row's outer two positions, and its image | a half and its image |
| generator_nmos, generator_pmos | open, and an NWell of its own | the phase generator, its segments in the order that keeps its nets shortest | packed |

A row drawn as a half and its image is mirrored about the axis with the two sides of every pair exchanged, so x and y, ox and oy, the hold nodes and the outputs are exact images in every such row. The two rows of the input pair and of each latch quad abut. The p+ ring encloses the tail, the input pair and the latch NMOS quad, and the precharge row of x and y lies between the ring and the latch PMOS quad; it is the one row that the plan's order does not have, because x and y need a PMOS precharge and the latch PMOS rows have no room left beside them.

The inverter rows are the only rows whose pairs are both mirror images and centred on the axis. A half of two M18 fingers and its image of two M19 fingers put the two PMOS centroids 1.53 um apart, and with the inverter PMOS pair's sensitivity of 0.047 mV per mV (doc/layout/sensitivities.md) that alone is 0.11 mV under a gradient of 1 mV per 0.63 um pitch, against the 0.05 mV bound of all non-critical pairs together. With three fingers a device, ABB and its image AAB give both devices the same centroid. The PMOS fingers are 0.33 um wide (0.99 um each, against 1.0 um in the hand sizing) and the NMOS fingers 0.3 um (0.6 um each, against 0.5 um), so that both rows have the same 0.51 um pitch and every NMOS gate lies on the PMOS gate of its net. The NMOS pair's centroids stand one position apart, 0.0095 mV of the bound.

## Routing

Each latch quad is routed in Metal1 within each half. In the lower row one output's drain lies outermost, in the upper row the other output's drain lies innermost, and both gates lie between them, so the two outputs' lines in the gate channel never cross. The output whose drain is outer climbs from it to its gate contact at the upper gate level, and the other output climbs from its gate contact at the lower gate level to its drain. Each of these gate contacts sits 0.11 um off its gate toward the line it joins, with Metal1 no wider than the contact, so that the other output's line passes 0.2 um away. `route.check_planar` refuses a quad half whose drains and gates lie in another order. The dummies of the quad rows are contacted over their rail diffusion's strap, which keeps the rail 0.35 um from the outer line.

Each output's two halves are joined once in each quad by a Metal2 bar across the axis, oy's at the lower gate level and ox's at the upper one in both quads. The pt stack on the axis between the quads therefore has ox's bar below it and oy's above it, and the pt branch of the PMOS quad runs halfway between that quad's two bars. The outputs leave on one Metal3 trunk each (ox at −0.765 um, oy at its image) from the NMOS quad's lower row past the PMOS quad's lower row to the inverters, and the PMOS quad's upper-row drains rise to the inverters on Metal2 columns at ±0.255 um.

x and y are joined in Metal1 from the NMOS quad's lower row to the input pair's upper row. They cross once in Metal4 over the upper input row, x's jumper above y's, and the columns of both nets reach the lower jumper, so that each jumper has the same columns beside it. The hold nodes cross once over the hold capacitors. The inverters' gates are contacted at one level between their rows. On each side one output's single gate line is joined in Metal2 to its trunk, and the other output's two neighbouring lines are joined in Metal1 to its Metal2 column. Q and QB cross once in Metal4, Q at the PMOS row's strap and QB at the NMOS row's, and climb over the generator in Metal5 to Metal2 pins on the output edge. The tail phase pt comes down the axis in Metal5 to the tail, the precharge row and the PMOS quad, and the switch phase ps comes down in a Metal5 pair beside it to the switch gates.

A Metal4 screen on VDD crosses the block in every gap of 0.8 to 2 um between two Metal4 groups (lilcent/supplies.py). Without it a jumper that lies over its twin sees the Metal4 below it and the twin the Metal4 above it. With the latch crossings in Metal2 the screens fall over the hold row and between the PMOS quad's pt branch and Q's jumper.

The systematic offset reacts to a few hundredths of a femtofarad of coupling that one output has and its image has not, so the crossings were chosen from runs of `signoff run signoff/sa_cache_bank.toml --only drc,lvs,pex` and the offset bench's deck at tt on the extracted netlist (2026-12-25). Each step below was kept.

| Step | x / y | ox / oy | Systematic offset |
|---|---|---|---|
| Quads in Metal1, ox's bar lower in the NMOS quad | 4.14 / 4.19 fF | 7.53 / 7.48 fF | −17.5 mV |
| oy's bar lower in both quads, each bar carried on to its mirror image | 4.15 / 4.21 fF | 7.95 / 8.02 fF | 4.8 mV |
| Both nets' columns reach the lower x/y jumper | 4.19 / 4.19 fF | 7.95 / 7.97 fF | 0.3 mV |
| x and y joined to the input rows in Metal1 | 3.82 / 3.83 fF | 7.85 / 7.81 fF | −4.8 mV |
| The PMOS quad's upper drains rise on Metal2 | 3.80 / 3.80 fF | 7.28 / 7.28 fF | −0.9 mV |
| Bars from their own line to their own line only | 3.79 / 3.81 fF | 6.80 / 6.83 fF | 0.2 mV |
| Dummy contacts over the rail | 3.79 / 3.81 fF | 6.69 / 6.72 fF | 0.07 mV |

In the first step the pt stack between the quads saw oy's bar from below and from above, so oy coupled 0.027 fF more to pt than ox, which alone gave about 7 mV; the bars that lie outside their own nets' lines give the NMOS quad's lower bar x and y and the upper bar only one of them. Three steps were tried and not kept: x and y climbing to the precharge row in Metal2 inside the trunks (x and y 1.1 % apart, −2.1 mV), no screens at all (−0.02 fF on ox, −1.8 mV), and one bar of each quad in Metal3 joined straight to its trunk (−0.08 fF on ox, with ox and oy 0.9 % apart or 1.5 mV).

## Measured

The figures come from `signoff run signoff/sa_cache_bank.toml` on this layout (2026-12-25), against the first compact floorplan's run and the run of this form with its latch outputs on Metal3 columns, both of the same day.

| Figure | First compact floorplan | Latch outputs on Metal3 columns | This layout |
|---|---|---|---|
| Area (signoff's bounding box) | 371.5 um2 | 142.3 um2 | 142.3 um2 (6.73 by 21.15 um) |
| Wiring in all | 107 fF | 66.0 fF | 61.2 fF |
| Wiring on x / y | 10.9 / 11.7 fF | 4.39 / 4.37 fF | 3.79 / 3.81 fF |
| Wiring on ox / oy | 12.0 / 12.5 fF | 9.60 / 9.60 fF | 6.69 / 6.72 fF |
| Wiring on hbl / hblb | 7.1 / 6.7 fF | 7.46 / 7.42 fF | 7.45 / 7.41 fF |
| Wiring on Q / QB | 12.3 / 13.2 fF | 3.72 / 3.60 fF | 3.66 / 3.63 fF |
| Bitline coupling to pt, ps and EN | 1.00, 0.78 and 0.53 fF | 0, 0.12 and 0 fF | 0, 0.12 and 0 fF |
| Routed length of x / ox | | 21.9 / 32.6 um | 20.5 / 27.8 um |
| Resolution, tt | 925 and 937 ps | 741 and 744 ps | 667 and 666 ps |
| Resolution, all corners | 705 to 1393 ps | 573 to 1015 ps | 516 to 879 ps |
| Energy, all corners | | 191 to 209 fJ | 184 to 197 fJ |
| Kickback, all corners, settled 50 mV input, to 200 ps after EN falls | 38.3 to 39.8 mV | 7.1 to 7.8 mV | 7.1 to 7.8 mV |
| Kickback with a 250 ps EN edge, ff_hot | 38.8 to 39.0 mV | 7.83 mV | 7.84 mV |
| Systematic offset, tt | −1.22 mV | 0.76 mV | 0.46 mV |
| Offset history, tt | | −0.42 mV | −0.39 mV |
| Offset sigma, 40 samples at tt | 33.7 mV | 31.0 mV | 36.4 mV |
| Offset sigma, 500 samples at tt (`make mc`, doc/offset) | | 35.7 mV | 34.5 mV, mean −0.79 mV, 498 of 500 inside ±100 mV |

The schematic resolves in 428 ps at tt (`signoff sim signoff/sa_cache_bank.toml decide --corner tt --schematic`, 2026-12-25), so the extracted figure is 1.56 times the schematic's, against the 1.3 that the floorplan aims for. One offset search takes 9.2 s on this extraction at tt (18.3 s for the bench's deck with its two searches, ngspice on one thread), against 10.8 s with the Metal3 columns and 13.6 s on the first layout.

The build routes in about 10 s, most of it in the generator's grid router, and the search over the generator's segment orders takes about 2.5 s of that.

## Breaks at narrow and long fingers

A diffusion break is two positions at L = 0.13 um with fingers of at least 0.3 um, and less than two elsewhere (1.89 pitches at 0.25 um fingers, 1.81 at L = 0.25 um), so `strips.break_positions` pads every break to the next whole position, never fewer than two. tests/test_strips.py builds strips with a break at 0.25 um fingers, at L = 0.25 um and at both, and checks that the positions are whole and the activs 0.21 um apart. scripts/break_strips.py draws the three strips with the kit's PCells, and `signoff run break_strips.toml --only drc` on them (2026-12-25) found no spacing error at the breaks (Act.b, Gat.b, Cnt.b, M1.b). It found the unrouted fingers' own metal and poly under their area rules (M1.d, Gat.e) and no substrate tie within 20 um (LU.b), which the block's routing and ring provide, so the strips are not DRC-clean as drawn. The block itself has breaks at 0.25 um fingers between the halves of the switch row and at L = 0.25 um between the halves of each input row, and passes DRC.

## Where it falls short

The latch outputs carry 6.7 fF each, against 2.5 fF. With every shape above Metal1 removed, the block still gives ox 4.08 fF, of which 1.38 fF to oy, 1.34 fF to VDD and 0.70 fF to VSS (Magic with the kit's extraction rules on the drawn shapes of the whole block, a one-off run outside the project's benches on 2026-12-26). It comes from the drain straps between VDD or VSS straps and dummy gates, the gate lines and contacts of the two outputs 0.35 um apart in each half, and the inverters' gate poly between their rows. The same run with every shape kept gives 6.69 fF, as signoff does, and cut into bands it puts 1.85 fF in the NMOS quad, 0.21 fF in the precharge row, 2.55 fF in the PMOS quad and 1.84 fF in the inverter rows. The rest is the Metal3 trunk of 7.6 um from the NMOS quad to the inverters, the Metal2 stubs that join the precharge devices at the PMOS rows' ends, the two bars of each quad, which face each other 0.28 um apart over 0.8 um, and the one place on each side of the inverter rows where one output's gate line is reached across the other's. ox and oy therefore cannot reach 4 fF in this floorplan with this sizing, and 2.5 fF needs fewer or narrower fingers on each output, which is the sizing study's to choose. x and y carry 3.8 fF against 2 fF; they face each other across the NMOS quad's break and the input rows' break, and couple 0.66 fF to the tail. Resolution and energy stay well over their rows with the first sizing. These rows stand on signoff/pending with their figures.
