Design review
=============

The first table holds the findings of "Design review of the plan", which looked for faults in ordinary operation, at limits and mode changes, and against the budgets. The second holds four cases of a second review of the plan (R1 to R4), each run on the first schematic. Each row names the test or run that covers the finding. Where that test belongs to a later step, the row says so, and the item stands on signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - Sizing by Pelgrom's rule on the input pair alone misses the latch: a 5 mV step on a latch NMOS gate moved the offset 10.2 mV, twice an input device's, and the smallest input pair gave 13.7 mV over 40 samples.
     - high
     - Sigma from simulated sensitivities of every matched pair, latch and precharge lengths in the search, a 40-sample Monte Carlo on the final candidates, estimate and Monte Carlo within 20 %.
     - Later step: the sizing study's comparison of estimate and Monte Carlo, and the sigma row in signoff. Both stand on signoff/pending (lilcent:sizing, sa_cache_bank:spec:offset_sigma).
   * - O2
     - A gradient check on the input fingers alone misses a latch NMOS pair placed k pitches apart, which moves the offset about 2k mV at 1 mV per pitch.
     - high
     - Every matched pair placed with coinciding centroids in x and y; one gate source per finger of every matched device; gradients along x and y.
     - The gradient benches (lilcent/gradient.py, benches gradient and gradient_y) put a source on every finger of the 18 matched devices and measure 0.0183 mV along x and −0.0214 mV along y at tt against ±0.1 mV (doc/offset/gradient.md). The invariants bench's centroid_offset row reads the drawn centroids of the input pair, both latch pairs and the inverters' PMOS pair from facts.json (0 nm), and tests/test_layout.py::test_critical_pairs_share_centroids checks the plan. tests/test_gradient.py::test_side_by_side_input_pair_against_hand compares the bench with a hand figure (−3.973 against −3.98 mV). The planted latch fault is not built, because the router draws the quads only in their mirrored form (lilcent:faults:latch_pitch).
   * - O3
     - The Verilog model needed the signed-off delay before sign-off, and a netlist step that wrote into cells/ let the rebuilt check compare a file with itself.
     - high
     - Views are built under build/views/ and compared with the committed copies; the model uses the specification's 250 ps.
     - Signoff's rebuilt check compares cells/sa_cache_bank.spice with build/views/ in every CI run. The Verilog model is a later step (lilcent:views).
   * - O4
     - A dummy with its gate on VSS and a drain on x is not dropped by LVS, so a schematic without dummies fails LVS.
     - medium
     - Dummies are devices in the schematic; the netlist step takes the patterns and dummy counts; the drains of the input strip are balanced.
     - tests/test_netlist.py::test_one_instance_per_dummy, LVS in every signoff run, and tests/test_layout.py::test_input_drains_balanced. The node capacitances of x and y are compared on the extracted netlist by the nodecap bench (row node_x_y_diff_pct, finding F3 below).
   * - O5
     - The finger map could not be matched to signoff's netlist, because internal nets were unlabelled and were given generated names.
     - medium
     - hbl, hblb, x, y, tail, ox and oy are labelled on metal with their schematic names; devices are matched on nets and finger count.
     - pt and ps are labelled too. tests/test_layout.py::test_ports_and_inner_nets_labelled checks the labels, tests/test_facts.py::test_block_covers_every_matched_device checks that the facts step finds every matched device on its nets, tests/test_gradient.py::test_renamed_net_leaves_a_device_uncovered and tests/test_invariants.py::test_renamed_gate_net check that a renamed net fails the benches, and the invariants bench compares each device's finger count in facts.json with signoff's extracted netlist.
   * - L1
     - An offset search that decides by a threshold crossing errs on a balanced design (both outputs at 0.65 V 980 ps after EN) and clamps silently beyond its window.
     - high
     - Each probe decided by the sign of Q − QB at least 1 ns after EN; the grid shifted by half a step; an error when both ends agree or the search ends at an end.
     - benches/offset.sp decides each probe by the sign of Q − QB at the end of a 2 ns window and stops with an error when the ends agree, the search ends at an end or a 5 mV probe is not VDD/2 apart. tests/test_benches.py runs it on the balanced schematic (it resolves) and with a planted 120 mV offset (tests/cases/offset_planted_120mv.patch, the run fails). In the 40-sample run, 6 samples beyond the window failed instead of clamping (doc/benches/benches.md).
   * - L2
     - With one EN edge on tail and switches, the switches reclosed while the channel was formed; kickback at ff_hot read 22.8 to 26.5 mV, and the reference instant was ambiguous.
     - high
     - Local non-overlapping phases, the kickback reference just before EN reaches 10 %, a fixed EN driver in the bench.
     - The phases are in the circuit (pt and ps, doc/amplifier.md); doc/review/case0_sanity.sp measured 82 ps and 74 ps of non-overlap at tt. benches/decide.sp takes the reference as EN reaches 10 % and drives EN from a fixed inverter. The kickback row is measured at every corner, both polarities (13.6 to 15.2 mV on the first layout, 7.1 to 7.8 mV on the second floorplan form), and the project's row kickback_slow_en repeats it at ff_hot with a 250 ps edge (14.4 mV and 7.83 mV), in signoff/sa_cache_bank.toml. Both rows are on signoff/met.
   * - L3
     - Planted faults might pass: a pattern check that refuses AAAABBBB crashes instead of catching, a centroid flag in the spec can be switched off, and a stale finger map survives in the fault copy.
     - high
     - Faults planted in the placement code after the pattern check; the centroid rule in the signoff configuration; facts.json with the GDS digest; each fault build reruns devices, place and facts.
     - signoff's faults check runs four entries (half_width_finger, no_dummies, no_ring, q_short), each a patch in tests/cases whose build reruns devices, place and facts, and tests/test_faults.py checks that each patch applies and says what it is and that no planted bug is in the product. The centroid rule lives in signoff/sa_cache_bank.toml, and facts.json carries the GDS digest, which lilcent.facts.load compares (tests/test_facts.py::test_load_refuses_another_layout). The two reorder entries and the latch entry are not built (lilcent:faults:* rows, doc/offset/gradient.md).
   * - L4
     - The offset model's origin and sign were open, so AAAABBBB with a dummy gave 36c instead of 28c and a mirrored strip gave −4 pitches.
     - medium
     - Positions counted from the first active finger in pattern order, integral; offsets B − A; the vertex stated.
     - lilcent/pattern.py computes positions, centroids and second moments as fractions, counted from the first active finger in pattern order, with the quadratic's vertex there. tests/test_pattern.py gives 4, 1 and 0 pitches and 28c, 7c and −2c for AAAABBBB, ABABABAB and ABBAABBA with 0, 1 and 2 dummies per end and mirrored, and 0 in x and y for AB/BA. In the layout, the first active finger of each half is position 0 and its dummy takes a negative position (tests/test_netlist.py::test_input_halves_have_their_dummies_at_the_outer_end, tests/test_layout.py::test_input_fingers_on_whole_pitches).
   * - L5
     - KLayout runs the system Python, so a psutil in the project's environment is not seen, and KLayout goes on when a PCell draws a broken finger.
     - medium
     - .ci/run installs python3-psutil with apt-get; the devices step fails unless the library registered and every variant holds Cont and GatPoly; finger widths in 10 nm steps.
     - tests/test_devices.py (missing library, a 0.25 um finger with contacts, a 0.255 um finger refused) and tests/test_sizes.py.
   * - B1
     - Sigma was budgeted from the input pair alone; with every device's mismatch the planning schematic gave 24.5 mV over 40 samples, 7 of them at the ±40 mV window edge.
     - high
     - A per-group budget from sensitivities, a 6.7 mV target (4.2 mV for the stretch row), a ±100 mV window whose edge is an error.
     - Later step: the sizing study's table and the sigma row (lilcent:sizing, sa_cache_bank:spec:offset_sigma).
   * - B2
     - The energy budget undercounted every branch: 64.5 fJ at tt and 71.1 fJ at ff_hot on the hand sizing.
     - high
     - The budget rebuilt from measured branches at ff_hot; the study finds the cuts or records the row as out of reach.
     - benches/decide.sp measures the energy row at every corner and both polarities (550 to 568 fJ where the decision finishes, doc/benches/benches.md). doc/benches/checks.md, section Energy, compares it at tt with C·V² of 10 fF more on each output (14.59 fJ against 14.40 fJ on the schematic) and of 5 fF on X and on Y (13.40 fJ and 13.95 fJ against 14.40 fJ on the schematic and the extracted netlist).
   * - B3
     - No point of 113 sizings met 250 ps at ss_cold.
     - high
     - The study maps the trade-off and records three attempts for a row it cannot close.
     - Later step: the sizing study and the resolution row (sa_cache_bank:spec:resolution_time). The first sizing takes 420 ps at tt on the schematic (doc/review/case0_sanity.sp) and 1362 ps after extraction (doc/review/resolution_extracted.sp).
   * - B4
     - The kickback basis was taken from the precharge level, while the bench measured from the EN edge, after 3.8 mV of switch feedthrough.
     - medium
     - The reference defined on the bench's EN edge; injection and reset charge budgeted apart; switch and hold capacitor in the search.
     - The kickback row, measured from the bench's EN edge at every corner (13.6 to 15.2 mV). doc/benches/checks.md, section Kickback, splits it at tt into the switches' feedthrough (90 % on the extracted netlist) and the tail turning on, and compares the reset step with C_hold·dV/(C_hold + C_line) on the schematic (3.4 and 2.4 mV against 3.3 and 2.3 mV). On the extracted netlist the reset falls outside the 200 ps window, and the wiring couplings of the bitlines were not separated from the shared charge.
   * - B5
     - One schematic offset search took 8.8 s, a 40-sample Monte Carlo is 640 transients, and the CI budget left out sizing, gradient and fault runs.
     - medium
     - Sizing outside CI with a committed result; searches of 3 s or less; a CI budget on 2 cores that counts every run.
     - .ci/run prints the time of the whole run. On a clean clone restricted to 2 cores it took 692 s with every bench, 551 s of it in the spec check; doc/benches/benches.md, section Run time, gives the time per bench. One offset search takes 13.6 s on the first layout and 9.2 s on the second floorplan form with its quads routed in Metal1, against the 3 s budget, and stands on signoff/pending (lilcent:budgets:offset_search).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 23 30

   * - Id
     - Case
     - Status
     - Rule
     - Run
   * - R1
     - A bitline still falling when EN rises reaches the latch only through the switch, so the hold nodes differ by less than the bitlines, and every bench with settled inputs hides it.
     - not built yet
     - The decide bench adds a falling bitline driven by a stated cell current that reaches 50 mV as EN crosses VDD/2, at every corner.
     - doc/review/case1_ramp.sp at tt: 51.2 mV on the bitlines gave 33.3 mV on the hold nodes when the switches opened, and the decision was correct in 438 ps. Pending as lilcent:review:bitline_ramp.
   * - R2
     - The kickback window closes 200 ps after EN falls, but the switches close later by a delay that nothing limits, so charge shared back after the window is never counted.
     - still open (and listed)
     - Kickback is measured until just before the next EN rise with the bitlines floating; the switches close only after X and Y have recharged.
     - doc/review/case2_kickback.sp: 6.4 mV at tt and 6.7 mV at ff_hot in both windows; the switches close 149 ps after EN falls at tt, with X and Y at 0.63 to 0.68 V, so the rule on the switches is not met yet. Pending as lilcent:review:kickback_window.
   * - R3
     - Nothing checks that the losing output stays low; a high inverter threshold can pulse the loser before the latch restores it.
     - not built yet
     - The decide bench records the losing output's peak over the whole evaluation and fails above 10 % of VDD, with one input just beyond the offset limit.
     - doc/review/case3_loser.sp at tt: 12 mV at a 50 mV input and 48 mV at 10 mV. Pending as lilcent:review:loser_peak.
   * - R4
     - A tail that stops after the decision leaves the latch held by charge, which leakage can upset while EN stays high.
     - already handled
     - The tail runs while EN is high; a stopped tail is allowed only with a static pull-down of the low latch node.
     - doc/review/case4_stopped_tail.sp at ff_hot with EN high for 10 us: the decision held (Q at 1.19999 V, QB at 52 uV).

Findings on the compact floorplan
---------------------------------

The third table holds the findings of the review of the compact floorplan (F1 to F5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Finding
     - Fix
     - Test or run
   * - F1
     - An ABBA strip of the latch NMOS with shared diffusions joins x or ox to y or oy at every A to B junction.
     - A diffusion is shared only on a common net and between fingers of one size; elsewhere the strip has a break of two pitches.
     - tests/test_strips.py::test_shared_diffusion_between_two_nets_is_refused (both orders) and test_devices_with_no_common_net_get_a_break; the place step refuses a shared column on two nets; LVS in every signoff run.
   * - F2
     - A pmos dummy with its gate on VSS is on.
     - Every dummy is off: nmos on VSS, pmos on VDD, checked for each strip when the circuit is built.
     - tests/test_strips.py::test_pmos_dummy_tied_to_vss_is_refused, test_nmos_dummy_tied_to_vdd_is_refused and test_pmos_dummies_are_off_on_vdd.
   * - F3
     - One strip leaves x with more junction and dummy overlap than y.
     - The input pair and the latch pairs are each drawn as rows of a half and its mirror image with A and B exchanged.
     - The nodecap bench's rows node_x_y_diff_pct and node_ox_oy_diff_pct at every corner (0.25 % and 0.006 % on the second floorplan form, both on signoff/met), tests/test_layout.py::test_input_drains_balanced, and finding P1's check below.
   * - F4
     - The switches' channel charge sets the held input, so a mirrored switch pair apart from the axis adds a gradient shift.
     - Each non-critical pair's bound (sensitivity times centroid distance) is summed under 0.05 mV along x and along y; the inverters' PMOS pair, the most sensitive of them, centres both devices on the axis (doc/layout/floorplan.md).
     - tests/test_layout.py::test_non_critical_pairs_stay_under_their_bound with the sensitivities in specs/cache_bank.sensitivities.yaml (doc/layout/sensitivities.md); the gradient bench is a later step (sa_cache_bank:spec:gradient_shift).
   * - F5
     - The floating hold nodes turn a small coupling difference to a moving net into offset.
     - The hold-node columns keep their neighbouring Metal3 slots empty, and each input row is mirrored about the axis, so the hold nodes see images.
     - The wiring bench's row hold_coupling_diff (0.0019 fF on the second floorplan form, on signoff/met) and tests/test_layout.py::test_hold_columns_keep_their_neighbours_empty. The gate buses do not run between VSS shields (lilcent:floorplan:shields).

Findings on the second floorplan form
-------------------------------------

The fourth table holds the findings P1 to P4 of the review of the changed plan ("Design review of the plan", section Second floorplan form).

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Id
     - Finding
     - Fix
     - Test or run
   * - P1
     - A one-row ABBA latch strip with breaks does not balance its nodes: A's drains span more of the row and face the dummies.
     - The input pair and the latch pairs are drawn as rows of a half and its image with A and B exchanged, the rows of each pair abutting; every build checks that the two devices of each critical pair have drains of equal span with mirrored neighbours (lilcent/place.py).
     - tests/test_balance.py (a one-row ABBA strip fails in both orders, a half and its image passes), the nodecap rows and the systematic-offset row (0.46 mV at tt, on signoff/met); tests/test_quads.py checks that each quad's Metal1 maps onto itself under the mirror with ox and oy exchanged, and that a quad half whose drains lie in the wrong order is refused.
   * - P2
     - The closed p+ ring and abutted NMOS and PMOS rows contradict each other.
     - The ring encloses the tail, the input pair and the latch NMOS quad; the cross-coupled gates join in metal; the ring's height counts in the area.
     - DRC of the whole block with the ring between the abutted rows in every signoff run (no violation on 2026-12-25), and the area row (142.3 um2, on signoff/met).
   * - P3
     - Shields beside the latch columns make the nodes worse; the nodes need a length budget.
     - A routed-length budget per latch node (12 um for x and y, 15 um for ox and oy); latch nets that move together kept apart, not shielded; the bitlines kept from the phase nets.
     - The wiring bench prints each latch node's routed length per metal and its largest neighbours, and each bitline's coupling to pt, ps and EN; the rows length_x, length_y, length_ox and length_oy judge the budgets (missed, on signoff/pending). tests/test_wiring.py::test_length_just_over_its_budget_fails_its_row_alone puts each node 0.01 um over its budget.
   * - P4
     - A break is a whole number of pitches only at L = 0.13 um with fingers of at least 0.3 um.
     - Breaks padded to the next whole position.
     - tests/test_strips.py::test_break_is_whole_and_clears_the_activ_space at 0.25 um fingers, at L = 0.25 um and at both; one DRC run of scripts/break_strips.py, recorded in doc/layout/floorplan.md, section Breaks at narrow and long fingers.
