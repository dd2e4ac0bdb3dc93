# Testbenches

The sign-off benches judge sa_cache_bank on the netlist that signoff extracts from the layout. They are plain ngspice decks in benches/, listed as [[bench]] entries in signoff/sa_cache_bank.toml, and signoff supplies the models, the corner, the supply, the loads (cbl = 64 fF, cload = 10 fF) and, for the sigma rows, the mismatch sample. After each run, `python -m lilcent.figures` reads the log and prints the figures that need a choice between printed values. It fails when a value it needs is missing, printed twice or not a number, so such a run gives no figure.

Both benches drive EN from an inverter of kit devices (sg13_lv_nmos 2/0.13 and sg13_lv_pmos 4/0.13) whose input edge is 30 ps long.

## Offset

benches/offset.sp finds the differential input at which the decision changes, at a common mode of VDD − 25 mV, with the bitlines held by ideal sources. A positive offset means that BL must be higher than BLB by that much for Q to win.

Each probe is one transient of 4.1 ns.

| Time | EN | Input (BL − BLB) |
|---|---|---|
| 0.1 ns | rises: forcing decision | vprev, ±50 mV |
| 1.1 ns | falls: reset | the probe's vid from here on |
| 2.1 ns | rises: probe | vid |
| 4.1 ns | still high | decided by the sign of Q − QB |

The window is 2 ns long, because the first layout needs about 1.6 ns at tt to part Q and QB by VDD/2 with 5 mV at its input. The first two probes are the ends of the window, at −99.99 mV and +100.01 mV, and they must decide QB and Q. Thirteen bisection steps follow on a grid of 24.4 µV that is shifted by half a step, so that no probe is exactly zero, and the result is the middle of the last interval. Two more probes at 5 mV either side of the result must each leave Q and QB at least VDD/2 apart, with the right sign. The bench stops with an error line when the ends decide the same way or against their inputs, when the search ends in the first or last step of the window, or when a 5 mV probe fails. signoff then voids the run.

The search runs twice, after a forcing decision for Q (vprev = +50 mV) and after one for QB (vprev = −50 mV), and prints offset_after_q_mv and offset_after_qb_mv. The figures step prints offset_mv, the one of larger magnitude, and history_mv, the first less the second. A mismatch sample is kept across alterparam and reset for the whole run. In the 40-sample run below, the two searches of each sample differ by −4.0 to −7.1 mV while the offsets spread from −70 mV to +95 mV. That could not happen if each reset drew a new sample.

## Decision

benches/decide.sp runs two decisions of the 2 ns bench period (EN high for 1 ns) and measures the second. The first has the opposite polarity, so the outputs and latch nodes make their full swing. The bitlines are driven to VDD and VDD − 50 mV (or the mirror case, from the row's vid) by sources behind ideal switches, and the sources change to the measured input at 1.2 ns. The bench runs this twice. For the kickback, the switches open at 2.0 ns and the bitlines float on cbl from then on. For the resolution and the energy, the bitlines stay on their sources, because the hold nodes are still settling from the opposite input when the bitlines are let go, and on the first layout that takes 8.5 mV of the 50 mV away by the time EN rises (doc/benches/checks.md, section Resolution).

| Figure | Definition |
|---|---|
| resolution_ps | EN at VDD/2 to the winning output at 90 % of VDD |
| energy_fj | VDD times the charge from the VDD pin over one period from the measured rising input edge (2.2 to 4.2 ns), plus VDD times the charge into the EN pin until EN reaches 99 % of VDD |
| kickback_mv | the largest excursion of either bitline from its value as EN reaches 10 % of VDD, until 200 ps after EN falls |
| kickback_diff_mv | the same for BL − BLB |

Where the winner does not reach 90 % before the reset pulls it back, the decision needs longer than the bench period gives. The bench then prints period_fj but not energy_fj, because that charge is not a decision's, and times the resolution again with EN held high for 6 ns. A resolution found this way always exceeds 1 ns, so it can never pass the row.

The project's row kickback_slow_en repeats the kickback at ff_hot with a 250 ps input edge (tedge), as the kickback case of L2 in "Design review of the plan" asks.

## Wiring and node capacitance

The wiring bench, `python -m lilcent.wiring wiring` on the extracted netlist, adds up the Cw capacitors on each of x, y, hbl, hblb, Q, QB, EN, ox and oy, and the difference between the coupling of hbl and that of hblb to tail, pt, ps and EN, and to x and y taken mirrored (hbl to x against hblb to y), with the largest as hold_coupling_diff_ff. No corner bears on these sums, so the bench has no_corners. The nodecap bench, `python -m lilcent.wiring nodes`, runs at every corner and gives the total capacitance of x, y, ox and oy in reset (EN low, BL and BLB at VDD − 25 mV) from a 1 GHz ac current into each node while every other net is held on 1 F, with the difference within each pair in percent of its mean.

## Figures of the first layout

These figures come from ngspice 45 on 2026-12-25, on the first layout (1339.6 µm²): the decide rows from `signoff sim signoff/sa_cache_bank.toml decide -j 3` and the offset rows from `signoff run signoff/sa_cache_bank.toml -j 3`, both on the extracted netlist. Below ff, the decision does not finish within the enable window, so there is no energy per decision at those corners.

| Corner | Resolution, vid = ±50 mV (ps) | Energy (fJ) | Period charge × VDD (fJ) | of which EN pin (fJ) | Kickback (mV) | Differential (mV) |
|---|---|---|---|---|---|---|
| tt | 1371, 1381 | none | 511.7, 509.9 | 59.5 | 13.69, 13.70 | 2.56, 2.49 |
| tt_cold | 1443, 1453 | none | 490.9, 489.8 | 59.7 | 13.57, 13.58 | 1.67, 1.62 |
| tt_hot | 1342, 1352 | none | 532.1, 530.7 | 59.0 | 13.90, 13.91 | 3.49, 3.42 |
| ss_cold | 2094, 2112 | none | 460.1, 460.1 | 59.5 | 14.41, 14.42 | 2.68, 2.68 |
| ss_hot | 1770, 1785 | none | 477.3, 477.1 | 58.8 | 15.23, 15.24 | 4.39, 4.38 |
| ff_cold | 1040, 1045 | 549.9, 550.3 | 549.9, 550.3 | 60.0 | 14.17, 14.15 | 3.16, 3.17 |
| ff_hot | 1036, 1041 | 566.8, 567.6 | 566.8, 567.6 | 59.1 | 14.38, 14.37 | 3.53, 3.53 |
| ff_hot, 250 ps edge | 1041, 1046 | 564.8, 565.6 | 564.8, 565.6 | 59.1 | 14.40, 14.36 | 3.55, 3.54 |

The offset at tt without mismatch is −4.64 mV after a decision for Q and +1.78 mV after one for QB, so offset_mv is −4.64 mV and history_mv is −6.42 mV. The forcing decision ends when EN falls after 1 ns, with Q − QB at only about ±0.1 V on this layout, and a staircase of 2 ns decisions that end further apart gave a history of −8.0 mV (doc/benches/checks.md, section Offset). In the 40-sample Monte Carlo at tt, 6 samples put the offset beyond the ±100 mV window, and the search reported an error for each. The 34 that resolved have a mean of 19.6 mV and a sigma of 50.7 mV (95 % interval 40.9 to 66.7 mV, from `scripts/offset_histogram.py` on that run's sample folders). A zero-mean normal that leaves 6 of 40 outside ±100 mV has a sigma of 69.5 mV.

`make mc` ran the same bench on 500 samples in 37 minutes on 5 cores. 65 samples fell outside the window, and the 435 that resolved have a sigma of 51.9 mV (95 % interval 48.7 to 55.6 mV), with the histogram in doc/offset/histogram.png and the table in doc/offset/monte_carlo.md. The histogram is thin within about 3 mV of zero, because offset_mv is the larger of two results that lie about 6 mV apart. On the schematic, 40 samples (`signoff sim signoff/sa_cache_bank.toml offset --corner tt --schematic --samples 40`) gave 27.4 mV, which signoff and scripts/offset_histogram.py compute alike, with no sample outside the window and a history of 0 mV without mismatch. The extraction therefore roughly doubles the first sizing's sigma.

## Run time

One offset search (17 probes of 0.8 s) takes 13.6 s on the extracted netlist at tt, and a run of both searches 27.2 s (`signoff sim signoff/sa_cache_bank.toml offset --corner tt --samples 0`), against the 3 s that the plan budgets for a search. A sample whose offset lies outside the window stops after its second probe. A decide run took 4 to 5 s, or 11 to 14 s where the resolution was timed again, before the bench took the kickback from a run of its own (from the run folders' file times). On a clean clone restricted to 2 cores (`taskset -c 0,1 bash .ci/run`), the whole CI run took 692 s: 126 s of pytest, most of it in tests/test_benches.py, 30 s of DRC and 551 s for signoff's spec check, which runs the offset bench on the nominal circuit and 40 samples and the decide bench at 16 points. On all 8 cores it took 299 s.
