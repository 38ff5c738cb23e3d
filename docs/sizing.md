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

The column drivers are sized by the equations below. The search-line driver is a transmission-gate latch on KEY and on KMASK, open while SRCH is high, a NOR for each line and two inverters, so that the lines hold the key between searches and move only at SRCH's rising edge. The write driver inverts WD and WM into the four bit lines of the column, and the word line alone decides which word is written.

| Device | W (um) | L (um) | Equation |
|---|---|---|---|
| search-line driver NMOS | 4.85 | 0.13 | with a step at its gate, the line falls from 90 to 10 % of the supply within the bench's 50 ps edge at every corner, into the gates and wiring of 16 words and its own drains |
| search-line driver PMOS | 9.65 | 0.13 | the same for the rise (50 ps at ss_hot, the slowest) |
| pre-driver | 1.25 / 2.45 | 0.13 | a fanout of 4 into the driver |
| bit-line driver | 0.95 / 2.15 | 0.13 | holds a bit line within 10 % of its rail against one access device's current at every corner |

The step-input equation is optimistic, because the pre-driver's edge is not a step. A run of one column into its line load (`python3 benches/slice/search.py` of 2026-12-22, the driver runs) gave 10 to 90 % edges of 63 ps rising and 51 ps falling at tt, 97 and 80 ps at ss_hot and 86 and 71 ps at ss_cold, and a delay from SRCH to the line's 50 % point of 321 ps at tt, 502 to 517 ps at ss_hot and 511 to 515 ps at ss_cold. The slice document gives what these edges do to the words.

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

## 4 Splits at the start sizes

The delay split at the two slowest corners is given below (same run as section 2). Both close, and the matched ML passes the sense level and 100 mV at 431 ps (ss_hot) and 417 ps (ss_cold), before the strobe at 1500 ps.

| Term (ps) | ss_hot | ss_cold |
|---|---|---|
| search-line edge | 31.2 | 31.2 |
| ML and MLp rise to the reference | 227.5 | 153.5 |
| comparator | 328.0 | 346.0 |
| trip latch | 157.5 | 149.4 |
| latch clear | 152.0 | 149.2 |
| total | 896.2 | 829.4 |
| bound | 1200 | 1200 |

The energy split at tt is given below for the start sizes and for the refined sizes of section 5. It does not close and stands as unmet:sizer:energy_split.

| Term | Start (fJ) | Refined (fJ) | Refined share |
|---|---|---|---|
| search lines | 396.6 | 396.6 | 13.7 % |
| 15 mismatched words | 1784.4 | 1532.5 | 52.9 % |
| matched word | 116.2 | 104.7 | 3.6 % |
| trip and output logic of 16 words | 619.5 | 613.3 | 21.2 % |
| control lines of 16 words | 185.6 | 179.0 | 6.2 % |
| bias | 70.2 | 70.2 | 2.4 % |
| total | 3172.5 (12.39 fJ/bit) | 2896.3 (11.31 fJ/bit) | |
| bound | 1536.0 | 1536.0 | |

No sizing of the devices the sizer sets closes this split. At the refined sizes the terms that do not scale with the miss count (search lines, logic, control, bias and the matched word) already sum to 1364 fJ, which leaves 172 fJ, or 11.5 fJ a miss, for the 15 misses. A miss's comparator tail alone costs about 46 fJ over the 2 ns window (19.2 uA at tt), and its ML charged to half the supply would cost another 22 fJ (30.5 fF of ML in the hand model). The row needs a trip that ends the tail, leaner trip and output logic and fewer control lines per word, which are changes of the circuit, not of its sizes.

## 5 Refinement

The refinement varies the widths of the precharge, the comparator tail and the MLp sink, in log scale on a 0.05 um grid, by SciPy's Nelder-Mead. Its first simplex steps each width by a factor of 1.22 (0.2 in log scale) in a direction drawn from a generator with a fixed seed (1), turned back where a step would snap onto the start. Each point is a batch of word-bench runs in their own folders with one ngspice thread each: a one-bit miss and a wildcard match at tt, and a one-bit miss at ss_hot and at ss_cold, each with the array's other 15 words on the bias (section 6). The run stops after a fixed count of 10 points.

A point is feasible when every result is correct, the word bench misses nothing (section 6), its delay at the two slowest corners is at least 3 % inside the row (1164 ps) and its margin is at least 30 mV above the row (130 mV). The cost is the array estimate at tt plus 50 fJ/bit for each unit of relative violation of a guard, and another 50 fJ/bit when the bench misses anything. A point with a wrong result costs 1000 fJ/bit. The cheapest feasible point is chosen.

The ten points of the run of section 2 are listed below.

| Point | Precharge (um) | Tail (um) | Sink (um) | fJ/bit at tt | tt (ps) | ss_hot (ps) | ss_cold (ps) | Margin (mV) | Feasible |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.90 | 5.40 | 0.15 | 12.59 | 708 | 1077 | 1049 | 184 | yes |
| 2 | 0.75 | 5.40 | 0.15 | 12.24 | 729 | 1114 | 1081 | 176 | yes |
| 3 | 0.90 | 6.60 | 0.15 | 12.82 | 698 | 1064 | 1038 | 184 | yes |
| 4 | 0.90 | 5.40 | 0.20 | 12.62 | 710 | 1083 | 1053 | 176 | yes |
| 5 | 0.80 | 4.40 | 0.15 | 12.14 | 733 | 1116 | 1083 | 176 | yes |
| 6 | 0.75 | 3.60 | 0.20 | 11.80 | 758 | 1155 | 1117 | 168 | yes |
| 7 | 0.70 | 4.15 | 0.15 | 11.80 | 754 | 1151 | 1114 | 168 | yes, chosen |
| 8 | 0.60 | 3.60 | 0.15 | 11.27 | 788 | 1207 | 1164 | 152 | no |
| 9 | 0.60 | 3.45 | 0.15 | 11.23 | 791 | 1211 | 1168 | 152 | no |
| 10 | 0.80 | 4.85 | 0.15 | 12.25 | 727 | 1108 | 1076 | 176 | yes |

The refinement lowers the estimate from 12.59 to 11.80 fJ/bit by trading precharge width for tail width. Points 6 and 7 cost the same to the printed digit, and point 7 cost less below it. Every cheaper point evaluated cleared later than 1164 ps at ss_hot. The refinement's cost is given in section 1.8 of the budget document.

## 6 Word bench at the sized word

The word bench carries the array's other 15 words as one dummy comparator front end multiplied by 15 on the bias (ep_dummy: the comparator's first stage and an MLp sink whose input is charged from the search start, so that it trips as a miss does). The dummy has its own supply and its own copies of the control sources, so that neither is counted in the word's energy. With the sizer's first sizes and 10/10 um capacitors, one front end multiplied by 15 gave the same delays to the picosecond as 15 separate ones at tt, ss_hot and ss_cold, at two thirds of the CPU time.

`abbmatch word --corners all --jobs 3` of 2026-12-22 ran five cases at each corner on the sized word with the data device next to MLp: one-bit misses in column 0 (which stores a 1, so the stack through SLB conducts) and in column 2 (which stores a 0, through SL), a match straight after its complement key, a wildcard match and a match one cycle after a miss. Every one of the 35 results is correct, so every miss trips the controller and clears the latch and every match keeps it. The figures of each corner are given below. The two miss columns gave equal figures to the printed digit, because every column of the schematic word is the same circuit.

| Corner | Delay (ps) | Trip (ps) | Miss margin (mV) | Least match headroom (mV) | Worst matched level (% of VDD) | VREF kick (mV) | fJ/bit |
|---|---|---|---|---|---|---|---|
| tt | 754 | 657 | 340 | 82 | 1.1 | 9.3 | 11.80 |
| ss_hot | 1151 | 993 | 168 | 82 | 1.7 | 6.0 | 10.25 |
| ss_cold | 1114 | 951 | 168 | 74 | 1.2 | 9.0 | 8.76 |
| ff_cold | 625 | 561 | 480 | 82 | 1.1 | 17.9 | 13.76 |
| ff_hot | 753 | 656 | 309 | 74 | 1.4 | 6.9 | 11.48 |
| sf_hot | 910 | 787 | 230 | 74 | 1.4 | 7.1 | 11.41 |
| fs_hot | 934 | 811 | 254 | 82 | 1.4 | 5.8 | 10.34 |

The miss margin is the smaller of ML's distance at the strobe from the word's own sense level and the controller offset that turns the miss into a match, and the offset sets it at every corner. The VREF kick is the largest rise of VREF above its idle level while the window is open. The estimate at tt, 11.80 fJ/bit, stays unmet against the 6 fJ/bit row (unmet:word_bench:energy_estimate). The slice document, section 3, sets these figures beside those of the earlier stack order.

The dummies were added after a schematic run of tcam_slice4 (four words, 12 load rows of comparison devices on every search line and 12 dummy front ends on the bias, search lines from ideal sources, run by benches/sizing/slice_schematic.py of commit f6f109f on 2026-12-22, since replaced by benches/slice/search.py) with the sizes of the sizer's first run (precharge 0.95 um, tail 1.70 um) and 4/4 um decoupling capacitors. The single-word bench had cleared those sizes at 1160 ps (ss_hot) and 1127 ps (ss_cold), but in the slice the 16 comparators enabling together lifted VREF by 24 to 79 mV and VBT by 72 to 126 mV, and the misses cleared at 1290 ps (ss_hot) and 1334 ps (ss_cold). With 10/10 um capacitors the same sizes cleared at 1185 and 1164 ps, still outside the sizer's guard, so the refinement was run again with the dummies and gave the sizes of that time (precharge 0.75 um, tail 3.60 um).

The slice run with ideal search lines on the sizes of that time (precharge 0.75 um, tail 3.60 um) and the earlier stack order is given below (same script, commit and date). Each word is correct at every corner, the misses clear within 1 ps of the word bench with its dummy, and a matched word's comparator output stays at 0.1 % and its trip under 1 % of VDD.

| Corner | Miss delay, columns 0 and 15 (ps) | VREF kick (mV) | VBT kick (mV) | VBN kick (mV) |
|---|---|---|---|---|
| tt | 773 | 8.1 | 40.6 | 4.2 |
| ss_hot | 1160 | 5.7 | 52.1 | 4.9 |
| ss_cold | 1126 | 8.0 | 34.1 | 3.3 |
| ff_cold | 641 | 14.8 | 41.9 | 4.0 |
| ff_hot | 760 | 6.2 | 51.4 | 5.3 |
| sf_hot | 907 | 6.6 | 54.3 | 5.3 |
| fs_hot | 959 | 5.4 | 50.7 | 4.9 |

The slice with its own column drivers, before and after extraction, is reported in the slice document.

## 7 Hand model against the word bench

Each delay term was compared with the word bench at tt, ss_hot and ss_cold by `python3 benches/sizing/delay_terms.py` of 2026-12-22 on the committed sizes and cell, which measures the instants that bound the terms (MLp at the reference, the second stage's output at half the supply, the trip, MATCH) in the bench's miss run with its dummy. The figures are given below.

| Term (ps) | tt hand | tt bench | ss_hot hand | ss_hot bench | ss_cold hand | ss_cold bench |
|---|---|---|---|---|---|---|
| search-line edge, ML and MLp rise to the reference | 163 | 201 | 291 | 404 | 205 | 302 |
| comparator | 268 | 333 | 356 | 399 | 378 | 455 |
| trip latch | 109 | 123 | 161 | 191 | 150 | 193 |
| latch clear | 98 | 97 | 151 | 158 | 149 | 163 |
| total | 638 | 754 | 959 | 1151 | 882 | 1114 |

Every term lies within 0.68 to 1.01 of the bench, and the total within 0.79 to 0.85. The MLp rise is the largest miss. The hand model leaves out the reference's kick (6 to 9 mV at these corners), and the rest of that term's error was not isolated. The hand energy at tt (2896 fJ, 11.31 fJ/bit) lies at 0.96 of the bench's estimate (11.80 fJ/bit). A test compares the committed predictions' hand delay, trip and energy with the bench figures beside them and fails outside a factor of two.

## 8 Attempts at the energy row

The energy row was attempted three times, as listed below. The best figure of a kept design is 11.80 fJ/bit at tt, the sized word's estimate in the word bench with the array's other comparators on the bias, on the cell with the data device next to MLp.

| Attempt | Change | Result |
|---|---|---|
| 1 | controller study: PMOS-pair comparator with a window enabled 300 ps before the edge, counted over whole cycles (controller study, sections 1 and 5) | 12.33 fJ/bit at tt, slowest clear 1114 ps with one word on the bias |
| 2 | a second switch that turns the comparator tail off at the trip, on the controller study's sizes (controller study, section 1) | 11.09 fJ/bit at tt, but the slowest clear moved 43 ps later to 1157 ps at ss_hot, and a variant enabled by NAND(window, not trip) turned the comparator on at the edge at ss_cold (section 7); not kept |
| 3 | the sizer: start sizes from the hand model and ten refinement points | 11.78 fJ/bit with one word on the bias, which missed the delay row once the array's comparators were added (section 6); 11.91 fJ/bit with them, slowest clear 1160 ps, and 11.80 fJ/bit, slowest clear 1151 ps, on the cell with the data device next to MLp |

Section 4 shows why the row is out of reach of sizing alone. Attempt 2 together with the sizer, which could then buy comparator speed with a tail that runs only until the trip, is the next lever, and it was not run.

## 9 Open items

The rows below stay in signoff/pending.

| Row | Reason |
|---|---|
| unmet:sizer:energy_split | the hand-model energy split at tt is 2896 fJ against 1536 fJ |
| unmet:word_bench:energy_estimate | the word bench's estimate at tt is 11.80 fJ/bit against 6 fJ/bit |
| unbuilt:sizer:compare_stack | the compare stacks are held at the drawn cell |
| unbuilt:prediction | the predictions are not yet compared with extraction |

The baseline NOR array is sized by the same tool once it exists (unbuilt:nor_array).
