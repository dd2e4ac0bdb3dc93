# First layout of sa_cache_bank

The first layout is built from the first sizing in specs/cache_bank.sizes.yaml by `lilcent build specs/cache_bank.yaml`. It is 22.74 µm wide and 30.62 µm tall, 696.3 µm² as measured by `signoff run signoff/sa_cache_bank.toml` on 2026-12-25, against the specification's 150 µm². DRC and LVS are clean in that run, and the area row stands on signoff/pending.

![layout](sa_cache_bank.png)

The picture is drawn by `make png` (KLayout, scripts/layout_png.py).

## Floorplan

The block is built from five bands of transistors stacked from bottom to top. Every finger is a separate ng = 1 instance of the kit's nmos or pmos PCell. The NMOS bands sit above a VSS rail, and the PMOS bands below a VDD rail inside one NWell.

| Band | Contents |
|---|---|
| input | the input pair M1/M2 in one strip and the balance strip beside it, inside the p+ guard ring |
| n1 | first rows of the latch NMOS, hold capacitor and output inverter NMOS quads; tail M7; the two phase drivers' NMOS |
| n2 | second rows of the same quads; the delay inverters, NAND and NOR NMOS |
| p1 | first rows of the latch PMOS, both precharge pairs, the input switches and the output inverter PMOS; the phase drivers' PMOS; the NOR PMOS |
| p2 | second rows of the same quads; the delay inverters and NAND PMOS |

Every matched pair other than the input pair is a cross-coupled quad (AB in one band, BA in the band above, at the same x), with one dummy at each end of each row. Both devices of a quad therefore share their centroid in x and in y. A pair whose devices have no common net (the latch NMOS and the input switches) has a diffusion break between its two fingers, one position wide, and the drain of each finger faces its dummy. A pair with a common source shares that diffusion.

Each band has a routing channel below it for the source and drain nets and one above it for the gate nets. Metal1 rises from each diffusion column and each gate contact to a Metal2 track in its channel. A dummy's gate is tied over its own outer diffusion in Metal1. Nets that leave a channel run on a Metal3 column, one column per net. The two nets of a matched pair (x and y, ox and oy, hbl and hblb, BL and BLB, Q and QB) take adjacent columns with an empty column on each side, and tracks of equal span on adjacent rows. BL, BLB and EN enter on Metal2 at the bottom edge, Q and QB leave on Metal2 at the top, and VDD and VSS are the Metal1 rails. The internal nets hbl, hblb, x, y, tail, ox and oy are labelled on their Metal2 tracks.

## Input strip

The input pair is placed as ABBAABBA with one dummy at each end, at a gate pitch of 0.63 µm (L = 0.25 µm). Neighbouring fingers share a diffusion, so the strip reads x, tail, y, tail, x, tail, y, tail, x from left to right, and the dummies' outer diffusions and gates are on VSS. Both ends of the strip are therefore drains of M1: x has three diffusions, y has two, and the two dummies load x alone. A second strip of two dummies that share one diffusion on y is placed beside it, inside the same ring, so that y carries the same junction and the same dummy gate overlap as x. The netlist lists these as Dinput_balance_1 and Dinput_balance_2.

The guard ring is a closed ring of Activ, pSD, contacts and Metal1 around the strip and its two channels, whose bottom side is the VSS rail. The Metal2 tracks leave the ring over its Metal1.

## Where the area goes

The block holds 95 fingers, of which 36 are dummies. The dummies hold 5.8 µm² of gate area against 7.9 µm² in the active devices, and the four hold-capacitor dummies (1 µm by 1 µm each) take most of it. The channels take about two thirds of each band's height, because every net has its own track in each channel it reaches and its own Metal3 column. The sizing study decides the device count and sizes, and the floorplan must be compacted with it. The area row stays on signoff/pending with its figure until then.

## Matching after extraction

Equal spans and adjacent columns do not make the two sides equal. In the extraction of this layout, x carries 15.7 fF of wiring and y 14.0 fF, and x couples 2.6 fF to oy where y couples 0.6 fF to ox. An offset search on that netlist ran past +100 mV, while the same netlist with its wiring capacitance made mirror symmetric gave −0.013 mV (doc/amplifier.md, section Review runs on the extracted netlist). The next floorplan must be mirror symmetric about a vertical axis. The AB/BA quads already are, with A and B exchanged, so a floorplan that centres them on one axis and routes each net's left half as the mirror image of its partner's right half can give equal wiring on both sides.
