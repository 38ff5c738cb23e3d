# Sizing of the early-predict word

## 1 Sizer

`abbmatch size` (make size) sizes the 16T cell, the precharge, the early-predict controller and the sense amplifier of one word, and the column drivers. It takes its bounds and corners from the specification table alone, and reads the fitted hand model (design/model.toml) and the search timing (design/timing.toml). It writes design/sizes.toml, design/predictions.toml, the search's log design/refine-log.csv, the MLp release and window lead in design/timing.toml and the netlists in build/spice. Each generated file says so and names the command. CI replays the search (make size-check, section 5) and fails when the records are not reproduced.

The bounds below are read from the table. The word width is the count of search_delay_cNN rows (16). The word count (16) is the proof block's and is not a figure of the table.

| Bound | Value | Rows |
|---|---|---|
| search delay | 1200 ps | the strictest of search_delay_c00 to search_delay_c15 |
| search energy | 6 fJ/bit at tt (1536 fJ a search) | search_energy and its corners |
| margin | 100 mV | the strictest of sense_margin, sense_margin_corners and sense_margin_ss_cold |
| corners | tt, ss_hot, ss_cold, ff_cold, ff_hot, sf_hot, fs_hot | the table's corners |

A run has four steps.

1. Start sizes are computed from the hand model, one equation a device (section 2).
2. The hand model's delay split is printed at the two slowest corners and its energy split at the energy row's corners. A delay split that does not close, a matched ML that reaches the sense level only after the strobe, or a hand margin below the row is reported as infeasible, and nothing is written. The energy split is judged through signoff/pending, where a listed miss passes.
3. An Optuna search runs the word bench at a fixed count of points, and a fixed rule chooses one from its log (section 5).
4. The hand splits at every corner, the hand margins and the word-bench figures of the chosen point are written to design/predictions.toml.

A table that cannot be read, or that lacks a row the sizer needs, fails with the row's name.

## 2 Start sizes

The devices below are sized by an equation of the hand model. The figures come from `abbmatch size --jobs 6` of 2026-12-22, the first run on the cell with the data device next to MLp and the hand model refitted to it.

| Device | W (um) | L (um) | Equation |
|---|---|---|---|
| pull-up | 0.15 | 0.13 | the kit's least width |
| access | 0.20 | 0.13 | access current at least 1.6 times the pull-up's at every corner (1.71 at sf_hot, the least) |
| pull-down | 0.30 | 0.13 | 1.5 times the access device |
| sense amplifier NMOS | 0.15 | 0.13 | the kit's least width |
| sense amplifier PMOS | 0.40 | 0.13 | switching level nearest to half the supply at tt (0.601 V) |
| precharge, both devices | 0.90 | 0.13 | a matched ML reaches 90 % of the supply within half the strobe time at every corner (735 ps at ss_hot, against 750 ps) |
| MLp sink | 0.15 | 2.00 | at half the reference it carries at least 10 times a matched word's leakage at every corner |
| comparator tail | 5.40 | 0.50 | the hand-model delay is at most 900 ps, 25 % inside the row, at the two slowest corners (ss_hot and ss_cold) |

The column drivers are sized by the equations below. The search-line driver holds KEY in one transmission-gate latch and its complement in a second, each fed by an equal inverter, and KMASK in a third, all open while SRCH is high, so that the lines hold the key between searches and move only at SRCH's rising edge. SL is the NOR of the key latch's first inverter and the mask, SLB the NOR of the inverted key latch's first inverter and the mask, and each NOR drives a pre-driver and a final stage. The two lines therefore pass the same gates at the same depth. The inverters that feed the key latches matter to the timing, because they charge the latch's input through its pass gate when SRCH opens. The stages ahead of the final one are sized at a fanout of 4 into the next stage's gates and its wiring in the pitch-matched layout, the larger of the two lines' nets in signoff's extraction of the column (16.3 fF on the enable line, 10.3 fF on a latch output, 4.6 fF on a NOR output and 4.5 fF on a pre-driver output). A NOR matches an inverter of its NMOS width, so its series PMOS are four times as wide. The write driver inverts WD and WM into the four bit lines of the column, and the word line alone decides which word is written.

| Device | W (um) | L (um) | Equation |
|---|---|---|---|
| search-line driver NMOS | 4.85 | 0.13 | with a step at its gate, the line falls from 90 to 10 % of the supply within the bench's 50 ps edge at every corner, into the gates and wiring of 16 words and its own drains |
| search-line driver PMOS | 9.65 | 0.13 | the same for the rise (50 ps at ss_hot, the slowest) |
| pre-driver | 1.50 / 3.00 | 0.13 | a fanout of 4 into the final stage and its wiring, at the final stage's ratio |
| NOR | 0.65 / 2.60 | 0.13 | a fanout of 4 into the pre-driver and its wiring |
| latch inverter and key inverters | 0.90 / 1.80 | 0.13 | a fanout of 4 into the NOR, the feedback inverter and the wiring |
| enable inverter | 1.10 / 2.20 | 0.13 | a fanout of 4 into the pass gates of the three latches and the enable line's wiring |
| latch pass gates | 0.30 / 0.45 | 0.13 | rule, one step above the least width |
| bit-line driver | 0.95 / 2.15 | 0.13 | holds a bit line within 10 % of its rail against one access device's current at every corner |

The wiring figures came from signoff's extraction of the column drawn at the previous pass of these equations, and a further pass moved no device by more than one grid step. The final stage is kept at the step-input equation, because its edges at the line's load are near the bench's 50 ps at tt and grow to 80 ps at ss_hot only through the slower devices. The slice document (section 5) gives the schematic and the extracted column side by side.

The 25 % guard of the tail covers the hand model's error against the word bench, whose delay it underestimates by 15 to 21 % with the array's other comparators on the bias (section 7). The new order put the end diffusions of the compare strip on MLp and its shared middle on ML, so MLp carries more capacitance than before and ML less (30.1 and 28.2 fF at tt in the model, against 28.2 and 30.1 fF), and the tail came out wider than on the earlier cell (4.10 um). The storage devices come out at the drawn cell's sizes, so the cell's layout and its sign-off are unchanged.

Every other device is set by a rule and marked `rule` in design/sizes.toml. Logic devices are drawn at the least width with the PMOS twice as wide, keepers are long, and the comparator pair, mirror, second stage, bias mirrors and resistors keep the sizes of the controller study. The latch's driver (0.60/0.30 um), the ML drain (0.30 um), the strobed sense stack (0.30 um) and the keeper on trip (0.15/0.50 um) are the smaller devices of the controller study's redesign (section 8 there). The bias block's decoupling capacitors are 10/10 um, the largest single device the kit allows, because 16 comparator tails switching on kick VREF and VBT through the pair and tail gates (section 6).

The compare stacks are held at the drawn cell's 0.30/0.13 um, because the model's wiring is extracted from that cell. The hand model favours a narrower stack, as the table below shows (`python3 benches/sizing/stack_width.py` of 2026-12-22 on the word before the redesign of the controller study, section 8, with the wiring of the 0.30 um cell at every width; it was not run again on the redesigned word). Sizing the stacks needs the cell redrawn, extracted and the model refitted, and stands open as unbuilt:sizer:compare_stack.

| Stack W (um) | Delay at ss_hot (ps) | Delay at ss_cold (ps) | Energy at tt (fJ) | fJ per bit | Least controller offset (mV) |
|---|---|---|---|---|---|
| 0.15 | 903 | 834 | 2773 | 10.83 | 310 |
| 0.20 | 919 | 842 | 2815 | 10.99 | 320 |
| 0.30 | 959 | 882 | 2896 | 11.31 | 329 |
| 0.40 | 963 | 880 | 2950 | 11.52 | 355 |

## 3 Hand model of the word

The delay split integrates ML and MLp of a one-bit miss from the search line's 50 % edge in 2 ps steps. The precharge and the conducting stack carry the fitted device currents, the search line and the precharge enable ramp over the bench's edge, and MLp is held at ground until the MLp reset is released. The capacitance of ML and MLp is the model's per-cell figure times the word width plus the periphery devices on each net. The comparator's first stage steers the tail current into its output node by the square law of the pair, with the pair's overdrive taken from the fitted PMOS at half the tail current. The second stage discharges its node with the fitted NMOS against the load current. Each logic stage after it (the comparator's inverter, the latch node tb, trip and MATCH) moves its node by half the supply with its driver's mean current less its keeper's, and its input's edge adds half of that edge (1.6 times the driving stage's step delay).

The sink, tail and load currents, the reference and the bias current are taken from an ngspice operating point of the bias block with a copy of each word device, because those devices are 0.5 to 10 um long, outside the 0.13 to 0.40 um of the fit. The sink is swept over the MLp range. The kick of the other words' comparators on the reference is not in the hand model.

The energy split counts, for one search with one matching word and 15 one-bit misses, the search lines (8 of 16 rising, the model's line load over 16 words), each miss's precharge charge up to its trip, its tail from the window's opening to its trip and its second-stage load from the comparator's switch to the trip, the matched word's ML to the supply with its tail, the nodes that a miss and a match charge once a cycle, the control-line gates of 16 words and the bias over one cycle.

The hand margin at each corner is the smaller of the sense level (from the rail on each side) and the controller offset, the level at which one stack from a full ML and the sink carry equal current less the reference. The headroom is the reference less a matched word's MLp.

## 4 Splits at the start and chosen sizes

The delay split at the two slowest corners at the start sizes is given below (`abbmatch size --replay --jobs 8` of 2026-12-22, which computes the start sizes and splits exactly as the search's run does). Both close, and the matched ML passes the sense level and 100 mV at 427 ps (ss_hot) and 413 ps (ss_cold), before the strobe at 1500 ps. At the chosen sizes of section 5 the split closes at every corner, with 935 ps at ss_hot the largest.

| Term (ps) | ss_hot, start | ss_cold, start | ss_hot, chosen | ss_cold, chosen |
|---|---|---|---|---|
| search-line edge | 31.2 | 31.2 | 31.2 | 31.2 |
| ML and MLp rise to the reference | 227.5 | 153.5 | 341.5 | 233.5 |
| comparator | 436.0 | 516.0 | 382.0 | 392.0 |
| trip latch | 166.0 | 163.1 | 151.5 | 138.8 |
| output | 32.2 | 31.0 | 28.7 | 27.5 |
| total | 893.0 | 894.9 | 934.9 | 823.0 |
| bound | 1200 | 1200 | 1200 | 1200 |

The energy split at tt is given below for the start and the chosen sizes, each term beside its budget from "abbmatch-sizer architecture", section 4. It does not close and stands as unmet:sizer:energy_split.

| Term | Start (fJ) | Chosen (fJ) | Budget (fJ) | Chosen over budget (fJ) |
|---|---|---|---|---|
| search lines | 396.6 | 396.6 | 600 | -203.4 |
| matched word, ML and comparator | 64.6 | 124.4 | 80 | +44.4 |
| 15 misses, precharge | 815.5 | 487.8 | 200 | +287.8 |
| 15 misses, comparator | 150.0 | 512.3 | 350 | +162.3 |
| 16 words, trip and output logic | 353.2 | 340.8 | 120 | +220.8 |
| control lines to 16 words | 123.3 | 110.0 | 80 | +30.0 |
| bias, whole cycle | 70.2 | 70.2 | 30 | +40.2 |
| total | 1973.4 (7.71 fJ/bit) | 2042.1 (7.98 fJ/bit) | 1536 with a 70 fJ margin | +506.1 |

The start sizes split cheaper than the chosen ones, because their 1.00 um tail gives a slow comparator that the hand model still puts inside the 900 ps guard, while the word bench clears that point after 1143 ps at ss_hot (evaluation 1 of the search). The terms miss their budgets for the reasons below.

- A miss's precharge (32.5 fJ a miss at the chosen sizes) charges ML and, through the conducting stack, MLp until the trip cuts it. The trip comes 270 to 390 ps after MLp passes the reference, because the comparator's output must rise through the second stage's threshold. ML then peaks at 0.51 V at tt in the word bench (0.41 to 0.73 V over the corners), against the budget's 0.3 V.
- A miss's comparator (34.2 fJ) runs its tail from the window's opening, 225 ps before the edge, to the trip about 600 ps after it. The delay guard at ss_hot needs the wide tail, so a cheaper tail is a slower trip and a dearer precharge.
- The trip and output logic (21 fJ a word) is the switched capacitance of the enable, the second stage, the latch node, trip, MATCH and the sense inverter. The comparator switch (1.00 um), the latch's set device (0.60 um) and the precharge devices on trip dominate it.
- The control lines carry the gates of RST (precharge enable, ML reset and the comparator's clamp), RSTN, MRST, WIN and STB, 6.9 fJ a word.
- The bias block draws 11.7 uA for the whole cycle, of which four times the core current is the tail-bias branch.
- The search lines sit under their budget because the word bench still drives them from ideal sources (R28 of "Design review of the architecture").

## 5 Search

The search varies the five values below with Optuna's TPE sampler (optuna 5.1.0, pinned in pyproject.toml), multivariate, with seed 1, 16 random start points after the start sizes and a fixed count of 150 evaluations in batches of 8. The constraints are given to the sampler as values that are met at or below zero.

| Value | Range | Step |
|---|---|---|
| precharge W, both devices | 0.30 to 1.50 um | 0.05 um |
| comparator tail W (L = 0.50 um) | 1.00 to 8.00 um | 0.05 um |
| MLp sink W (L = 2.00 um) | 0.15 to 0.60 um | 0.05 um |
| MLp release after the edge | 40 to 200 ps | 10 ps |
| window lead before the edge | 100 to 350 ps | 25 ps |

The first evaluation is the start sizes with a release of 80 ps and a lead of 300 ps, which are also the timing that the start sizes are computed with, so that they never depend on an earlier choice. Each evaluation runs the word bench (section 6) at all seven corners on a one-bit miss in column 0 and a wildcard match, each run in its own folder with one ngspice thread and at most --jobs processes at once. The miss is rerun from its idle state with an offset of 100 mV against its trip, and the match with an offset of 40 mV towards one, each applied once instead of the bisection. The objective is the array estimate at tt, and a point is feasible when every result is correct, every energy cycle closes, every matched node stays within 10 % of its rail, the one-bit miss clears within 1080 ps (the 1.2 ns rows less a 10 % guard for extraction) at ss_hot and ss_cold, the miss still trips with 100 mV against it and its ML lies at least 100 mV from its sense level at the strobe at every corner, and the match still holds with 40 mV towards a trip at every corner.

Every evaluation is written to design/refine-log.csv with its values and figures. design/sizes.toml and the two timing lines of design/timing.toml are chosen from the log by a fixed rule: the feasible evaluation with the least estimate, the earlier on a tie. The next by the same rule is the runner-up. The search ran as `abbmatch size --jobs 7` on 2026-12-22 (the log's header names the command without the job count, which does not change any figure). Of its 150 evaluations 150 gave correct results at every corner, 137 closed their energy cycles, every one kept its miss margin and match headroom at the bounds, and 92 were feasible. The delay at ss_hot bounded every cheaper point. The best feasible estimate fell as below.

| Evaluation | Precharge (um) | Tail (um) | Sink (um) | Release (ps) | Lead (ps) | fJ/bit at tt | ss_hot (ps) | ss_cold (ps) |
|---|---|---|---|---|---|---|---|---|
| 6 | 1.30 | 7.80 | 0.30 | 150 | 325 | 10.02 | 865 | 850 |
| 18 | 0.65 | 5.10 | 0.50 | 80 | 250 | 8.53 | 1046 | 999 |
| 50 | 0.55 | 6.00 | 0.45 | 110 | 275 | 8.31 | 1069 | 1019 |
| 82 | 0.50 | 7.10 | 0.40 | 130 | 275 | 8.23 | 1078 | 1030 |
| 110 | 0.50 | 6.90 | 0.40 | 120 | 250 | 8.15 | 1079 | 1032 |
| 124, chosen | 0.50 | 7.00 | 0.40 | 120 | 225 | 8.10 | 1075 | 1030 |
| 139, runner-up | 0.50 | 7.40 | 0.40 | 120 | 225 | 8.12 | 1071 | 1027 |

The cheapest correct points of the log (7.36 to 8.01 fJ/bit, evaluations 3, 14, 12, 13, 8, 47, 128 and 133) all clear after 1122 to 1311 ps at ss_hot. The sizer's other devices keep their rules, and the search does not vary them.

CI replays the search in its size stage (`make size-check`, which runs `abbmatch size --replay`). It computes the start sizes again, reads the committed log, chooses again by the same rule, simulates the chosen point and the runner-up again, and fails when a figure (the estimate, the delays at ss_hot and ss_cold) differs from the log by more than 1 % or a verdict differs, and when the written sizes, timing and predictions differ from the committed ones. `make size-search-check`, part of `make release`, runs the whole search again into build/sizer/search and fails unless it reproduces the log and the records. A log with a garbled, missing or inconsistent row fails both. The search's cost is given in section 1.8 of the budget document.

## 6 Word bench at the sized word

The word bench gives ML and MLp the schematic word's wiring, 13 and 15 fF from the cell's extraction, where the slice's extraction puts 28 and 40 fF on them (slice document, section 5.2), and drives the search and control lines from ideal sources. Every figure of this section is therefore one of the schematic word. The bench carries the array's other 15 words as one dummy front end multiplied by 15 on the bias (ep_dummy: the comparator's enable, first stage, second stage and latch, and an MLp sink whose input is charged from the search start, so that it trips and stops as a missing word does). The dummy has its own supply and its own copies of the control sources, so that neither is counted in the word's energy.

`abbmatch word --corners all --jobs 6` of 2026-12-22 ran five cases at each corner on the chosen sizes: one-bit misses in column 0 and in column 2 (through either stack), a match straight after its complement key, a wildcard match and a match one cycle after a miss. Every one of the 35 results is correct. The figures of each corner are given below.

| Corner | Delay (ps) | Trip (ps) | Miss margin (mV) | Least match headroom (mV) | Worst matched level (% of VDD) | VREF kick (mV) | Tail (uA) | fJ/bit |
|---|---|---|---|---|---|---|---|---|
| tt | 691 | 676 | 301 | 66 | 3.2 | 4.9 | 23.6 | 8.10 |
| ss_hot | 1075 | 1047 | 129 | 74 | 4.0 | 4.3 | 28.7 | 7.60 |
| ss_cold | 1029 | 999 | 137 | 66 | 3.0 | 4.6 | 17.8 | 6.33 |
| ff_cold | 556 | 547 | 488 | 66 | 2.7 | 6.2 | 14.9 | 9.80 |
| ff_hot | 678 | 664 | 277 | 59 | 3.7 | 4.4 | 32.6 | 7.85 |
| sf_hot | 811 | 789 | 191 | 51 | 3.9 | 5.1 | 34.4 | 7.97 |
| fs_hot | 866 | 849 | 207 | 66 | 4.0 | 4.0 | 28.6 | 7.35 |

The miss margin is the smaller of ML's distance at the strobe from the word's own sense level and the controller offset that turns the miss into a match, and the offset sets it at every corner. The tail current is read 100 ps after the edge, once it has settled. The bench splits the array estimate at tt into the terms of the budget, from the same energy cycles, as below.

| Term | Estimate (pJ) | Budget (pJ) |
|---|---|---|
| search lines | 0.397 | 0.60 |
| matched word, ML and comparator | 0.101 | 0.08 |
| 15 misses, precharge | 0.574 | 0.20 |
| 15 misses, comparator | 0.493 | 0.35 |
| 16 words, trip and output logic | 0.302 | 0.12 |
| control lines to 16 words | 0.137 | 0.08 |
| bias, whole cycle | 0.070 | 0.03 |
| margin | | 0.07 |
| total | 2.074 (8.10 fJ/bit) | 1.536 (6 fJ/bit) |

The estimate of 8.10 fJ/bit holds for those loads and sources only. The extracted design, with more than twice the wiring on ML and MLp, misses the row by more than this estimate, and its energy has not been measured by the project. The precharge and comparator terms are each word's supply current through its precharge device and through its tail switch, second-stage load and restoring device, and the logic term is the rest of the word's supply. The comparator term was checked against a hand figure on every one-bit miss: the settled tail current times the supply times the time from the window's opening to the trip. The tail's simulated energy lies at 1.00 to 1.23 of it over the seven corners (28.1 against 25.5 fJ at tt), and `abbmatch word` fails beyond 35 %. A matched word's whole cycle lies at 0.94 to 1.23 of its hand figure.

The earlier sizes of this document (precharge 0.70 um, tail 4.15 um) on the redesigned periphery gave 8.61 fJ/bit at tt and cleared after 999 ps at ss_hot (controller study, section 8, step 5).

The schematic tcam_slice4 with its own column drivers is reported in the slice document.

## 7 Hand model against the word bench

Each delay term was compared with the word bench at tt, ss_hot and ss_cold by `python3 benches/sizing/delay_terms.py` of 2026-12-22 on the chosen sizes, which measures the instants that bound the terms (MLp at the reference, the second stage's output at half the supply, the trip, MATCH) in the bench's miss run with its dummy. The figures are given below.

| Term (ps) | tt hand | tt bench | ss_hot hand | ss_hot bench | ss_cold hand | ss_cold bench |
|---|---|---|---|---|---|---|
| search-line edge, ML and MLp rise to the reference | 213 | 238 | 373 | 479 | 265 | 350 |
| comparator | 272 | 323 | 382 | 382 | 392 | 462 |
| trip latch | 100 | 115 | 151 | 185 | 139 | 188 |
| output | 19 | 16 | 29 | 28 | 27 | 30 |
| total | 604 | 691 | 935 | 1075 | 823 | 1029 |

Every term lies within 0.74 to 1.19 of the bench, and the total within 0.80 to 0.87. The MLp rise is still the largest miss, and the reference's kick is still outside the hand model. The hand energy at tt (2042 fJ, 7.98 fJ/bit) lies at 0.98 of the bench's estimate (8.10 fJ/bit). A test compares the committed predictions' hand delay, trip and energy with the bench figures beside them and fails outside a factor of two.

## 8 Attempts at the energy row

The energy row was attempted three times on the redesigned controller, as listed below. The best figure of a kept design is 8.10 fJ/bit at tt, the chosen point's estimate in the word bench with the array's other comparators on the bias, at the schematic word's ML and MLp wiring and with ideal line and control sources. The extracted design misses the row by more than this estimate, and its energy has not been measured by the project (section 6). The three attempts of the earlier controller (12.33, 11.09 and 11.80 fJ/bit) are kept in the controller study, section 8, and in this document's history.

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | the redesigned periphery (a comparator that stops at the trip, one set-reset latch, no ENB, leaner logic, dummies that stop) at the earlier sizes | 8.61 fJ/bit at tt, slowest clear 999 ps at ss_hot, every case correct at every corner; kept | `abbmatch word --corners all --jobs 8` of 2026-12-22 |
| 2 | the Optuna search of section 5 over the precharge, tail, sink, MLp release and window lead | 8.10 fJ/bit at tt, slowest clear 1075 ps at ss_hot; kept | `abbmatch size --jobs 7` of 2026-12-22 (evaluation 124) |
| 3 | at the search's evaluation 50, the latch's set device 0.60 to 0.30 um, the comparator switch 1.00 to 0.50 um, the strobe stack 0.30 to 0.15 um and the ML drain 0.30 to 0.15 um | 7.89 fJ/bit at tt against 8.31, but the slowest clear moved from 1069 to 1145 ps at ss_hot, outside the 1080 ps guard, because the narrower switch limits the tail current; not kept | `abbmatch --sizes <copy> word --corners tt,ss_hot,ss_cold --cases miss_c00,wildcard --jobs 1` of 2026-12-22, on copies of the sizes and timing |

Section 4 shows why the row stays out of reach. The three terms that scale with the misses (precharge, comparator and logic) cost 91 fJ a miss in the word bench at the chosen point against a budget of about 44 fJ, and the ss_hot delay guard bounds every cheaper point of the search. Reaching the budget needs a trip near 0.3 V of ML, which the present two-stage comparator cannot give within the guard, a bias block of a third of its current, and the logic of a miss near 8 fJ.

## 9 Open items

The rows below stay in signoff/pending.

| Row | Reason |
|---|---|
| unmet:sizer:energy_split | the hand-model energy split at tt is 2042 fJ against 1536 fJ |
| unmet:word_bench:energy_estimate | the word bench's estimate at tt, at the schematic word's ML and MLp wiring with ideal line and control sources, is 8.10 fJ/bit against 6 fJ/bit (sections 6 and 8) |
| unbuilt:sizer:compare_stack | the compare stacks are held at the drawn cell |
| unbuilt:prediction | the predictions are not yet compared with extraction |

The baseline NOR array is sized by the same tool once it exists (unbuilt:nor_array).
