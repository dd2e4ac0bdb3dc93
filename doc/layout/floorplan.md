# Floorplan of sa_cache_bank

The block is a stack of device rows about one vertical axis, drawn by `lilcent build specs/cache_bank.yaml` from the sizes in specs/cache_bank.sizes.yaml. Every finger is a separate ng = 1 instance of the kit's nmos or pmos PCell. The code is split by job: lilcent/strips.py lays a row of fingers with shared diffusions, lilcent/floorplan.py decides which strip goes in which row, lilcent/route.py places the rows and routes the nets, and lilcent/draw.py writes the GDS. `layout.plan()` returns the placement and routing without drawing, and `layout.estimate()` gives the area and the drawn wire length of every net, so a candidate sizing can be judged before its device cells exist.

![layout](sa_cache_bank.png)

The picture is drawn by `make png`.

## Rows

| Row | Region | Contents | Form |
|---|---|---|---|
| hold | p+ ring | hold capacitors M14 M15 M15 M14, sharing VSS | one common-centroid strip |
| tail | p+ ring | one tail finger on each side and the input pair's balance strip on the axis | symmetric |
| input | p+ ring | the input pair as ABBAABBA with one dummy at each end | symmetric |
| latch_n_1, latch_n_2 | p+ ring | the latch NMOS pair across the axis with a break between M3 and M4, and the output inverter NMOS beside it | mirrored quad over two rows |
| switch | NWell | the input switches as M12 M13 M13 M12 with breaks | one common-centroid strip |
| latch_p_1, latch_p_2 | NWell | the latch PMOS pair with the output inverter PMOS in one strip, and the two precharge pairs beside it | mirrored quad over two rows |
| gen_pmos | NWell | the phase generator's pmos, by size | free |
| gen_nmos | above the VDD rail | the phase generator's nmos, by size | free |

A mirrored quad row is its left half and that half's image with the two sides of every pair exchanged, and the second row of a quad holds the first row's devices exchanged in place. Each critical pair (input, latch NMOS, latch PMOS) and each non-critical pair therefore has its two centroids on one point. The phase generator is one row pair on the axis at the widths of the hand sizing, because the doubled widths of the first sizing had only driven the first layout's wiring.

## Routing

Every finger's gate is contacted above its row and every diffusion column can drop a via below it. Metal2 tracks run along the rows, and Metal3 columns join the rows. A matched net has one column left of the axis and its partner the image column, a net that maps onto itself has both images, and each track is placed at the lowest free level beside its row. The hold nodes and the bitlines keep the Metal3 slots next to their columns empty over their whole height, so no moving net runs beside them. VSS and VDD pins reach the guard ring or the n+ ring on the nearest side, and the top VSS rail is joined to the bottom one by Metal3 at both edges of the block. All five signal ports leave on Metal2 at the top edge, where the switches and the generator lie.

## Measured

The figures below come from `signoff run signoff/sa_cache_bank.toml` on this layout (2026-12-25), against the first layout's run of the same day.

| Figure | First layout | This layout |
|---|---|---|
| Area (signoff's bounding box) | 1339.6 um2 | 371.5 um2 |
| Wiring on x / y | 25.5 fF | 10.9 / 11.7 fF |
| Wiring on ox / oy | 27.2 fF | 12.0 / 12.5 fF |
| Wiring on hbl / hblb | 20.5 fF | 7.1 / 6.7 fF |
| Resolution, tt | 1371 to 1381 ps | 925 and 937 ps |
| Resolution, all corners | 1036 to 2112 ps | 705 to 1393 ps |
| Kickback, all corners | 13.6 to 15.2 mV | 38.3 to 39.8 mV |
| Systematic offset, tt | −4.64 mV | −1.22 mV |
| History, tt | −6.42 mV | −0.54 mV |

The schematic resolves in 427 ps at tt (`signoff sim signoff/sa_cache_bank.toml decide --corner tt --schematic`), so the extracted figure is 2.2 times the schematic's, against the 1.3 that the floorplan aims for.

## Where it falls short

The block is still more than twice the area row. Its height is set by the routing levels between rows: a matched net crosses the axis in the second row of each quad, so that row needs two Metal2 levels for each pair it routes, and Metal2's minimum area of 0.144 um2 makes every landing at least 0.74 um long, so neighbouring diffusion columns cannot share a level. The Metal3 columns run most of the block's height beside one another, which leaves 10 to 13 fF of wiring on each latch node. The bitline columns cross the generator's tracks on their way to the top edge, and their coupling to pt, ps and EN (about 0.5 to 1 fF each) gives the kickback that the first layout, with its bitlines kept apart, did not have. These are listed on signoff/pending.
