# sa_cache_bank

sa_cache_bank is a StrongARM sense amplifier for a cache bank with a 64 fF bitline pair, a 1.2 V supply and 10 fF on each output. The inputs are isolated: a PMOS switch connects each bitline to a hold node during reset, and a MOS gate capacitor holds the sample while the latch evaluates. A local generator derives two non-overlapping phases from EN. The netlist is written by `lilcent build` to build/views/sa_cache_bank.spice, and cells/sa_cache_bank.spice is the committed copy.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V |
| VSS | supply | ground, the only substrate tie |
| EN | input | sense enable, active high |
| BL, BLB | input | bitline pair, precharged to VDD by the array |
| Q, QB | output | decision, low during reset |

While EN is low, the switches are closed, the hold nodes follow the bitlines, and the latch nodes, X and Y are precharged to VDD, so Q and QB are low. When EN rises, the switches open first and the tail turns on after them. Q goes high if BL was above BLB when the switches opened, and QB goes high otherwise. The decision is held for as long as EN stays high, because the tail stays on.

The decide bench's timing, a 2 ns period with EN high for 1 ns and low for 1 ns, is the shortest that is characterised. A much shorter low time fails at the slow corners, because the switches have not closed and the hold nodes have not followed the bitlines before EN rises again, so the previous decision is repeated.

## Devices

Every device is an sg13_lv_nmos or sg13_lv_pmos. Widths are per finger, as in specs/cache_bank.sizes.yaml, which holds a first sizing. The latch, precharge, switch, hold and phase-generator sizes come from the planning's hand sizing.

| Devices | Function | Gate | Drain, source | Finger W/L (um) | Fingers each |
|---|---|---|---|---|---|
| M1, M2 | input pair | hbl, hblb | x, y; tail | 0.5/0.25 | 4 |
| M7 | tail | pt | tail; VSS | 0.5/0.13 | 4 |
| M3, M4 | latch NMOS | oy, ox | ox, oy; x, y | 0.5/0.13 | 2 |
| M5, M6 | latch PMOS | oy, ox | ox, oy; VDD | 0.5/0.13 | 2 |
| M8, M9 | latch precharge | pt | ox, oy; VDD | 0.25/0.13 | 2 |
| M10, M11 | X and Y precharge | pt | x, y; VDD | 0.25/0.13 | 2 |
| M12, M13 | input switches | ps | BL, BLB; hbl, hblb | 0.25/0.13 | 2 |
| M14, M15 | hold capacitors | hbl, hblb | VSS | 1.0/1.0 | 2 |
| M16, M17 | output inverter NMOS (Q = not ox, QB = not oy) | ox, oy | Q, QB; VSS | 0.3/0.13 | 2 |
| M18, M19 | output inverter PMOS | ox, oy | Q, QB; VDD | 0.33/0.13 | 3 |
| M20 to M23 | two delay inverters, EN to ed | EN, enb | enb, ed | 0.3 NMOS, 0.6 PMOS | 1 |
| M24 to M27 | NAND of EN and ed | EN, ed | nt | 0.6 | 1 |
| M28, M29 | tail phase driver, pt = not nt | nt | pt | 1.0 NMOS, 1.0 PMOS | 1 NMOS, 2 PMOS |
| M30 to M33 | NOR of EN and ed | EN, ed | ns | 0.3 NMOS, 0.6 PMOS | 1 |
| M34, M35 | switch phase driver, ps = not ns | ns | ps | 0.5 NMOS, 1.0 PMOS | 1 |

The output inverters' finger counts and widths follow their layout. Three PMOS fingers a device let the row centre both PMOS devices on the axis while it stays its own image with ox and oy exchanged, and 0.3 um NMOS fingers keep the NMOS row on the PMOS row's pitch (doc/layout/floorplan.md). The PMOS devices are therefore 0.99 um wide each and the NMOS devices 0.6 um, against 1.0 um and 0.5 um in the hand sizing.

The tail phase pt is EN and ed, and the switch phase ps is EN or ed. The switches (PMOS, gate ps) therefore open two gate delays before the tail turns on, and close two gate delays after it turns off. The dummies of each matched pair are listed in the netlist as devices with their gate and outer diffusion on the rail. Each finger carries the junction areas of its drawn diffusions, in the kit's terms (an end diffusion 0.34 um long, a shared one 0.38 um long and split between its two fingers).

The input pair is placed as BBAA over AABB, each row a half and its mirror image with A and B exchanged, and every half has its dummy at the end away from the axis, so x and y carry the same junctions and dummy overlap by construction. The first netlist, a one-row ABBAABBA strip whose two ends were both drains of M1, put the schematic's systematic offset at 46.5 mV until a balance strip of two dummies loaded y the same way (offset_tt.sp, 2026-12-25).

## Rules that the benches must keep

The sign-off benches, benches/offset.sp and benches/decide.sp, are described in doc/benches/benches.md. The following rules come from the second review of the plan, and the decide bench does not follow them yet (each stands on signoff/pending).

- The decide bench measures resolution with a settled input and also with a falling bitline. The falling bitline is discharged by a cell current chosen so that it is 50 mV below the other bitline when EN crosses VDD/2, and the current keeps flowing afterwards. Because the hold nodes lag the bitlines through the switches, the amplifier sees less than 50 mV.
- Kickback is measured from just before EN reaches 10 % of VDD until just before the next EN rise, with the bitlines floating, and not only until 200 ps after EN falls. The switches must close only after X and Y have recharged far enough to remove the input channels. The amplifier fails this rule after a read that takes one bitline to ground during a long EN high. When the switches close, the discharged side's hold node pulls the other bitline down by more than 25 mV, through the 3.2 fF between hbl and hblb, at the fast corners and at tt_hot.
- The decide bench records the peak of the losing output over the whole evaluation, and the run fails when it exceeds 10 % of VDD. One case uses an input just beyond the offset limit.
- A tail that stops after the decision is allowed only with a static pull-down that holds the low latch node until EN falls. The decision is checked at ff_hot with EN held high for at least 10 us.

## Review runs on the schematic

The runs below were made on cells/sa_cache_bank.spice with the decks in doc/review (`make review DECK=NAME` for doc/review/NAME.sp, ngspice 45, 2026-12-25), with EN driven by an inverter of kit devices from a 30 ps edge, 64 fF on each bitline and 10 fF on each output. They are schematic runs, so they carry no wiring capacitance, and they are not sign-off figures.

| Run | Deck | Result |
|---|---|---|
| Resolution at tt, 50 mV settled, both polarities | case0_sanity.sp | 420 ps from EN to 90 % of the winning output; pt rises 144 ps after EN, ps 62 ps after EN |
| Phase non-overlap at tt | case0_sanity.sp | 82 ps on the rising edge, 74 ps on the falling edge |
| Bitline discharged by 16 uA (0.19 mV/ps with the switch load) and by 19.9 uA | case1_ramp.sp | hold-node difference when the switches open: 33.3 mV and 41.2 mV, against 51.2 mV and 63.8 mV on the bitlines; both decide correctly, in 438 ps and 428 ps |
| Kickback at tt and ff_hot, two cycles of opposite inputs, bitlines floating | case2_kickback.sp, case2_kickback_ffhot.sp | largest excursion 6.4 mV (tt) and 6.7 mV (ff_hot), the same in the window that ends 200 ps after EN falls and in the one that ends at the next cycle; the switches close 149 ps (tt) and 124 ps (ff_hot) after EN falls, when X and Y are still at 0.63 to 0.69 V |
| Losing output peak at tt | case3_loser.sp | 12 mV at a 50 mV input, 48 mV at 10 mV |
| EN held high for 10 us at ff_hot | case4_stopped_tail.sp | the decision holds: Q at 1.19999 V and QB at 52 uV at the end; resolution 354 ps |
| Systematic offset at tt and ff_hot | offset_tt.sp, offset_ffhot.sp | −0.001 mV at both |

The resolution row (250 ps) is missed at tt by the first sizing, and 144 ps of the delay is spent before the tail turns on. That is a matter for the sizing study and for the phase generator.

## Review runs on the extracted netlist

The figures of the second floorplan form after extraction, against those of the first compact floorplan, are in doc/layout/floorplan.md, and doc/benches/benches.md gives the first layout's figures at every corner. The schematic runs in the table above were made while the phase generator had twice the widths of the hand sizing; with the hand sizing, the decide bench on the schematic gives 427 ps at tt.
