# Review table

## 1 Findings of the design review

Each finding of "Design review of the architecture" (R1 to R28) is listed below with the test or run that covers it. A finding whose part is not built yet is marked open, with the part that will cover it and its row in signoff/pending.

| Finding | Subject | Status | Covered by |
|---|---|---|---|
| R1 | ss_cold missing from the corners | covered for the cell | The locked table holds ss_cold, and `signoff run signoff/tcam.toml` of 2026-12-21 ran hold_snm there (486.96 mV) and listed it under the spec check's corners item. The sizer takes its corners and bounds from the table alone (abbmatch/sizer/spec.py), tested by tests/test_sizer.py (test_targets_come_from_the_table, test_a_table_missing_a_row_fails_naming_it). |
| R2 | threshold-type controller fails at ss_cold | started | The hand model puts the MLp ceiling of one stack at 0.448 V at ss_cold (a DC sweep gives 0.457 V), below the sensing threshold. The word periphery holds MLp near ground with a biased sink and compares it with a reference, and the word bench (`abbmatch word`, run in CI) trips on a one-bit miss at every corner, 999 ps after the search line's edge at ss_cold for the searched sizes with the array's other comparators on the bias (`abbmatch word --corners all --jobs 6` of 2026-12-22). On the slice's extraction the comparator does not trip within the window at ss_hot and ss_cold, so a one-bit miss is read as a match there (unmet:slice:extracted_search). The sizer's delay split closes at every corner (935 ps at ss_hot the largest); its energy split does not close (unmet:sizer:energy_split), and the bench's estimate misses its row (unmet:word_bench:energy_estimate). |
| R3 | delay rows timed the strobe | started | In the word periphery the trip sets the one set-reset latch that drives MATCH, and the strobe only confirms matches, and the word bench measures the clear from the search line's crossing to MATCH's (1075 ps at ss_hot, the slowest corner, for the searched sizes in `abbmatch word --corners all --jobs 6` of 2026-12-22). The fault long_pulldown with its own command check needs the array (unbuilt:tcam_array, unbuilt:fault:long_pulldown). |
| R4 | planted layout faults voided their runs | covered for the cell and the slice | Every net that a bench probes or sets is a port labelled on metal in the top cell: in tcam_cell the storage nodes, bit lines, SL, SLB, ML and MLP (tests/test_layout.py, test_every_port_is_labelled_on_metal_in_the_top_cell), and in tcam_slice4 SL and SLB of every column, ML and MLp of every word, the four storage nodes of every cell of its four words and the bias lines, with no label left in a subcell (tests/test_layout_slice.py, test_labels_are_the_schematic_ports, test_every_probed_net_is_a_port, test_subcells_carry_no_labels). The fault missing_tap_ring names its build (make layouts). The array and the other faults are open (unbuilt:tcam_array, unbuilt:fault:*). |
| R5 | margin judged against another amplifier | open | The second analysis against each word's own amplifier in search_mc (unbuilt:bench:search_mc). |
| R6 | mismatch only at tt, no margin at corners | open | The rows are in the lock. The search_mc bench will run them (unbuilt:bench:search_mc). The extracted word already fails them, because a one-bit miss at ss_hot and ss_cold is read as a match with no offset applied (tcam:spec:sense_margin rows). |
| R7 | slice's search lines lighter than the array's | covered | tcam_slice4 carries 12 load rows of tcam_load, the cell's compare stacks and search-line wiring with their data gates on VSS, on every search line, and signoff's lvs of 2026-12-22 matched them. The slice document gives the line edges. |
| R8 | open items under a foreign key | covered | signoff/pending lists each open spec row as tcam:spec:ROW, and the rest under unbuilt:, and signoff ends SIGNOFF OPEN on it. `make release` refuses while the list holds a row. |
| R9 | CI budget twice the limit | started | The costs of the extracted cell, a schematic word, a 16 x 16 schematic search and the schematic and extracted slice are measured in the budget document. The extracted array is open (unbuilt:tcam_array). |
| R10 | 32-cycle co-simulation is one serial job | open | The co-simulation (unbuilt:cosim). |
| R11 | Liberty rebuild and models check had no budget | open | The Liberty views (unbuilt:view:liberty). |
| R12 | wake row measured the bench's timing | open | design/timing.toml, read by the RTL and the bench generator (unbuilt:rtl, unbuilt:bench:search). |
| R13 | tap-ring fault could pass | covered for the word periphery | The sense amplifier's PMOS sits in an n-well of its own that only its tap ring ties to VDD, and the fault missing_tap_ring (tests/faults/missing_tap_ring.patch) removes the ring; `signoff run signoff/tcam.toml` of 2026-12-22 caught it in lvs of ep_periphery (faults: 1 of 1), and so did the run of the same day with the column drivers, the dummy, the load cell and tcam_slice4 listed beside it. tests/test_layout_periphery.py checks that the patch still applies and leaves the well without a tap. |
| R14 | the first energy budget could not close | open | The word bench counts whole cycles and every line and prints its array estimate split into the budget's terms, checked against a hand figure of the miss's tail. After the controller's redesign and the sizer's search the estimate at the schematic word's ML and MLp wiring, with ideal line and control sources, is 8.10 fJ/bit at tt (`abbmatch word --corners all --jobs 6` of 2026-12-22), against 11.80 fJ/bit before. The extracted design's energy has not been measured. The misses' precharge, comparator and logic, the matched word, the control lines and the bias each miss their budgets, and the sizing document, sections 4 and 8, records the analysis and three attempts on the redesigned controller (unmet:sizer:energy_split, unmet:word_bench:energy_estimate). |
| R15 | the strong-precharge fault cannot move the margin at the strobe | open | The word bench's miss margin is the smaller of the ML distance and the controller offset, and the controller offset sets it at every corner. The fault is not built (unbuilt:fault:strong_precharge). |
| R16 | matched words would cap the margin near 100 mV | covered in the word bench | The margin is taken over one-bit misses only, and a matched word's controller offset is printed as its headroom (51 to 90 mV for the searched sizes) and gates nothing in the bench; the sizer's search requires 40 mV of it at every corner. tests/test_word_bench.py test_headroom_is_printed_for_a_match_and_gates_nothing. The mismatch bench is open (unbuilt:bench:search_mc). |
| R17 | a shared, undecoupled bias is kicked by the words and starts late | wake fails | The kick was real: in a schematic tcam_slice4 with 12 dummy front ends, 4/4 um capacitors let VREF rise by up to 79 mV and the misses clear at 1334 ps at ss_cold. The capacitors are now 10/10 um, the word bench and the sizer's search carry the other 15 words as a dummy front end on the bias, and the laid-out slice carries the 12 dummies, which since the controller's redesign stop their tails at their trip as the words do. With its own drivers the schematic slice at the searched sizes kicks VREF by 4.1 to 5.4 mV and VBT by 45 to 85 mV, and every word stays correct (slice document, section 3). The capacitance-only extraction of the earlier design switched all 16 comparators together and dipped VREF by 58 to 61 mV (slice document, section 5; unmet:slice:extracted_search). Started from 0 V, the drawn block does not reach its levels within the wake cycle, because its decoupling capacitors charge from the core current, so the wake row fails while the bias is gated in sleep (tcam:spec:wake_time; controller study, section 2). The header and the wake bench are not built (unbuilt:array_periphery, unbuilt:bench:search). |
| R18 | the energy window undercounted | covered in the word bench | Energy is integrated between the quiet instants 2.5 ns after two search edges, with the end states checked, the bias on its own supply and every ideal source counted by the charge it delivers; tests test_energy_is_integrated_between_the_quiet_instants and test_an_energy_cycle_that_does_not_close_misses. The energy bench on the array is open (unbuilt:bench:energy). |
| R19 | search lines couple into MLp through the stack | covered in the schematic slice | Each comparison stack now has its data device next to MLp and its search-line device next to ML, in the template and the layout (tests/test_layout.py, test_each_stack_has_its_data_device_next_to_mlp_in_the_netlist and ..._in_the_layout), and signoff's lvs of 2026-12-22 matched the two. The schematic slice with the committed drivers keeps every word at all seven corners, with a matched word's MLp 15 to 23 mV below its reset level after the release, where the earlier order lifted it 45 to 99 mV and tripped matched words at ss_cold and fs_hot (slice document, section 3). tests/test_stack_order.py runs the slice at ss_cold on the product and on a copy with the old order planted (tests/faults/search_device_next_to_mlp.patch): the product must hold the lift within half the reference, and the old order must exceed it. The extracted slice is open (unmet:slice:extracted_search). |
| R20 | the column drivers' supply is one narrow path | covered in the slice | The slice's supply grid (slice document, section 1) ties every column rail to Metal4 and Metal5 straps over the bank by multi-cut stacks at the column boundaries, with TopMetal1 columns, two TopMetal2 straps, buses in the channel and TopMetal2 main straps, and its ports sit on TopMetal2 over the bank. `make supply-drop`, a CI stage after signoff, solves the VDD and VSS meshes of signoff's extraction of tcam_slice4 with wire resistance, with every column's final drivers and every word's periphery at its simulated peak current. On the committed layout (`make supply-drop` of 2026-12-23) the resistance shared by the drivers of columns 0 and 15 is 0.07 ohm on VDD and 0.10 ohm on VSS, against 46.0 and 23.6 ohm before, and the largest drop is 11.2 mV on VSS at ff_cold (0.85 % of VDD) against 39.6 mV, with the column run taking the key both ways. A transient of the extracted column on 16 times the shared resistance at tt drops 1.5 mV on VDD and 2.4 mV on VSS, where the check gives the same, and on the resistance that puts the check at the limit the two agree within 10 % (32.8 and 32.9 against 36.0 mV). tests/test_supply_drop.py covers a narrowed strap, a drop just past the limit, the worst node and load in both orders and the inputs that must fail. |
| R21 | a resistive extraction of the slice costs 15 times the capacitive one | started | On the new supply grid a search of signoff's extraction with wire resistance (33,092 resistors) took 799 and 842 s at tt with KLU, against 3,224 s on the earlier grid, and the capacitance-only extraction 68 to 76 s (`python3 benches/slice/search.py --netlist extracted` of 2026-12-23), so the ratio is now about 11. klayout-pex now extracts every signed-off cell in `make pex-compare`, a CI stage, with 16 to 47 % less capacitance than Magic on each net (budget document, section 1.12). The compact klayout-pex netlist of the slice with wire resistance is open (unbuilt:klayout_pex). |
| R22 | ten refinement points cannot find the energy row | covered | The sizer's refinement is an Optuna search of 150 evaluations (seed 1, batches of 8) over the precharge, tail and sink widths, the MLp release and the window lead, with the delay guard of 10 % at ss_hot and ss_cold, the 100 mV miss margin and 40 mV match headroom at every corner as constraints. Its log (design/refine-log.csv) is committed, and CI's size stage chooses again from it and simulates the chosen point and the runner-up again within 1 % (`make size-check`); tests in tests/test_sizer.py cover a garbled or missing row, the choice in both orders, a point just past each constraint and a replay 1.1 % off. The row itself stays unmet at 8.10 fJ/bit, the word bench's estimate at the schematic word's loads with ideal sources (unmet:word_bench:energy_estimate). |
| R23 | the mismatch rows and their fault do not fit CI as planned | open | The mismatch bench within its cost target (unbuilt:bench:search_mc). |
| R24 | the CI budget had to be costed whole | started | CI's stage times on two cores are in the budget document, section 3. The signoff benches are not built yet (unbuilt:bench:*). |
| R25 | the stack order does not protect a matched word from its falling lines | covered for the lines | The column driver takes SL and SLB through equal paths from two key latches, and in signoff's extraction of it every falling line reaches 10 % of the supply no later than 3 ps after the rising line's half-supply point (slice document, section 5.1). On the capacitance-only extraction of the slice every falling line stands below 0.5 % of VDD at the MLp release at tt, ss_hot and ss_cold (`python3 benches/slice/search.py --netlist extracted` of 2026-12-23), and the slice bench now fails a run in which one stands at 10 % or more. The words of the extracted slice still fail for reasons in the word periphery (unmet:slice:extracted_search), and the word bench does not yet take its edges from the extracted column (unbuilt:bench:word_extracted_edges). |
| R26 | a drop limit on each rail cannot see what trips the comparator | covered in the slice | The supply-drop check also solves, with every column and word at its peak current, the VSS of each word's MLp sink and comparator mirror against the mean VSS of the bias block's devices, and fails past 10 mV. On the committed layout the largest difference is 0.6 mV at ff_cold (`make supply-drop` of 2026-12-23). tests/test_supply_drop.py covers a difference just either side of 10 mV, the worst word in both orders and a netlist without the bias block or a word's sink. The dummies' and the sinks' own currents are not injected into the solve. |
| R27 | the comparator's budget forced the window to open after the edge | covered in the word bench | The comparator's enable is NAND(WIN, tb), so a miss's tail stops at its trip, and the window lead is one of the search's values; the chosen point opens the window 225 ps before the edge, and the tail has settled 100 ps after it at every corner (controller study, sections 1 and 8; sizing document, section 5). |
| R28 | the search-line term was below the cost of its own wire | open | The word bench still counts the lines from ideal sources (396.6 fJ at tt); the drivers on the measured supply are not in the estimate yet (unmet:word_bench:energy_estimate). |

## 2 Cases of the second review

The five cases below were found by a second reading of "abbmatch-sizer architecture". None could be shown by a simulation yet, because each concerns a part that is not built. Each holds for the architecture as written, so its rule is given here for the part that will carry it, and the case stands in signoff/pending until its run exists.

| Case | Subject | Rule for the part | Pending row |
|---|---|---|---|
| 1 | The margin rows measure an amplifier that does not decide a miss | In the early-predict word the controller decides a miss, so search_mc also finds, per word and sample, the offset at the controller's input that flips the latched result, for misses and for matches. An own row holds the smaller of this offset and the ML margin to 100 mV. | unbuilt:case:controller_margin |
| 2 | The first search after wake holds no match | The search bench adds a run at every corner whose first search after wake holds a full match and a wildcard match, counted in search.errors, and prints wake_ns only when those outputs are correct. | unbuilt:case:wake_first_match |
| 3 | With held search lines the previous key can clear a word that matches the new key | Precharge and the latch clear stay disabled until the old search lines have fallen, or the search lines return low between searches. The pattern bench adds a match straight after its complement key at every corner. | unbuilt:case:held_key_complement |
| 4 | A word can't be empty or deleted | The always-on control holds one valid bit per word, cleared at reset and by a delete and set by a write, and gates MATCH with it before the priority encoder and the hit flag. | unbuilt:case:valid_bit |
| 5 | Word lines lose their drivers in sleep | The word-line drivers stay on VDD, with their inputs held inactive through sleep and wake. A sleep run enters sleep, holds it, wakes, and compares every storage node with its value before sleep. | unbuilt:case:sleep_retention |

## 3 Repairs of the first review

The word bench, the controller and the bias were repaired after a review of the word and probes at the corners. Each repair is listed below with the test or run that would have caught its fault. The figures come from `abbmatch word --corners all` of 2026-12-21.

| Repair | Subject | Covered by |
|---|---|---|
| 1 | delay between two crossings in the circuit, and strobe figures at the strobe's crossing | The delay is a TRIG/TARG measurement from the rising search line to MATCH, and every edge is centred on its time; tests test_delay_runs_from_the_rising_line_to_the_falling_match, test_strobe_figures_are_taken_at_the_strobe_crossing, test_pwl_centres_each_edge_on_its_time, test_control_edges_fall_on_their_times. |
| 2 | margin of a miss and headroom of a match as the specification defines them | The controller offset is found by bisection on reruns of the measured search from its idle state, and the miss margin is the smaller of it and the ML distance (168 mV at ss_hot, the smallest); tests test_margin_is_the_smaller_of_the_two_distances (both orders), test_margin_just_under_the_row_misses, test_a_restart_that_changes_the_result_fails. The second analysis with a stepped source on the reference side agrees within 10.8 mV at tt and ss_cold (section 6 of the controller study). |
| 3 | energy over whole cycles with every line and the bias counted | The bench integrates between quiet instants and checks the end states; the estimate is 12.33 fJ/bit at tt (listed as unmet), and the matched cycle lies within 0.85 to 1.10 of a hand figure at every corner, which `abbmatch word` checks on every run; tests test_estimate_matches_a_hand_sum, test_hand_check_just_past_its_tolerance_misses. |
| 4 | two-search runs, and the comparator output that was never reset | The cases match (after its complement key) and miss_match_c00 (a match 5 ns after a one-bit miss) run at every corner and pass. The comparator's first stage is clamped by RST and outside the window, and its output is pulled to its rail outside the window. |
| 5 | controller levels | Every node of the controller is set in reset, and the worst matched-word level is 1.9 % of VDD (ss_hot, ff_hot); tests test_a_matched_node_just_past_ten_percent_of_its_rail_misses, test_worst_level_is_picked_in_both_orders. |
| 6 | bias | A beta multiplier on rhigh replaces the reference devices with their gates at VDD. VREF and the core current move 2.9 to 4.1 % for 10 % more supply (`python3 benches/budget/bias_supply.py`), the block draws 11.7 uA at tt, and the bench prints VBN, VBP, VBT, VREF, the sink and tail currents and the bias current at every corner. |
| 7 | hand model of the drawn precharge | The composite precharge is the two series 1.00/0.13 um PMOS of [word].precharge, within 1 to 3 % of the independent simulation at tt and ss_cold, and a new ML rise comparison lies at 0.87 and 0.86 ("Hand model of the search path", section 4); tests in tests/test_model.py and tests/test_model_check.py. |
| 8 | inputs | Every table of the sizes record is checked against the kit's device ranges, with the resistors against rhigh's; the word width is held in [array] and the cell's ports in one tuple; tests in tests/test_sizes.py. |
| 9 | the stack pad's Metal2 rule | The pad reads the kit's Mn.c and Mn.d rules, and a layout test runs the kit's DRC deck on the Metal2 path (tests/test_layout.py). |
| 10 | the model tests' strict xfails in the pending list | Each stands under unmet:model:, and test_every_listed_model_miss_stands_in_the_pending_list keeps the two in step. |
| 11 | stale records | The README, the budget document and the controller study were rewritten with the figures of these runs. |

