# Early-predict controller study

## 1 Controller

The early-predict word ends both comparison stacks of every cell at the word's MLp node. A search charges ML from zero, and a mismatched stack carries ML current into MLp. The controller must see that current early and cut the precharge. A controller that waits for MLp to cross an NMOS threshold cannot work at ss_cold, because one stack from a full ML stops carrying current once MLp reaches 0.448 V there (section 4 of "Hand model of the search path"). The controller therefore holds MLp near ground with a weak mirrored sink and compares it with a reference of 48 to 78 mV, so that the stack always sees nearly the full supply.

The word periphery (abbmatch/netlist/templates/ep_periphery.sp.j2) contains the parts below, with the sizes of design/sizes.toml. Five control lines reach every word (RST, RSTN, MRST, WIN and STB).

| Part | Devices | Function |
|---|---|---|
| Precharge | two series PMOS (RST, trip) | charges ML from the end of the reset until the trip |
| ML reset and drain | NMOS on RST, NMOS on trip | discharge ML in the reset and after a trip |
| MLp reset | NMOS on MRST | holds MLp at 0 V until the release after the search edge, while the old search lines fall |
| MLp sink | NMOS on VBN | a mirror of the bias current, which absorbs the leakage and coupling of a matched word |
| Comparator enable | NAND of WIN and the latch node tb | on while the window is open and the word has not tripped |
| Comparator, first stage | PMOS switch on the enable, short PMOS tail on VBT, PMOS pair (MLp against VREF), wide NMOS mirror | its output sits at VSS in a match and takes the whole tail current once MLp passes VREF |
| Comparator, second stage | NMOS common source on a 0.3 um PMOS load from VBP, a restoring PMOS while the window is closed, an inverter | turns the first stage's output into a rail-to-rail comparator output |
| Trip and output latch | node tb preset high by RSTN, set low by the comparator output or by a low ML at the strobe, held by keepers, and its inverter trip | trip cuts the precharge and drains ML, and the inverter on trip drives MATCH |
| Sense amplifier | inverter on ML | sets the latch at the strobe when ML is low |

Every node of the controller is set in reset. RST clamps the first stage's output to VSS and holds the precharge off, and RSTN presets tb high, which is also MATCH's preset to a match. The window opens before the search edge, so the tail and mirror settle at their operating levels while MLp is still held at 0 V. Outside the window the first stage's output is clamped to VSS and the second stage's output is pulled to VDD, so the comparator output is low and nothing is left floating between searches.

A miss's comparator runs from the window's opening to its own trip, because the enable falls with tb, and a matched word's until the window closes. The stop is taken from tb and not from MATCH. With the stop on MATCH the enable stayed off after the reset until MATCH had risen again, 300 ps late at ss_hot, and the second stage's restoring device on the same node fought the comparator during the set (section 8).

## 2 Bias

The bias block (search_bias.sp.j2) is one block for the array. A beta multiplier sets a reference current by the gate-source difference of a unit NMOS and one eight times wider across an rhigh resistor (0.5/25 um), with a start-up branch that is off once VBN is up. PMOS mirrors copy that current into a long NMOS diode (VBN, for the words' MLp sinks), into a short PMOS diode through a fourfold NMOS mirror (VBT, for the comparator tails) and into a second rhigh resistor (0.5/12 um) whose drop is VREF. VREF is therefore a fixed fraction of the multiplier's gate-source difference, which rises with temperature and does not follow the supply. Each output is decoupled by a MOS capacitor drawn by the project, 10/10 um since the sizer's runs with the array's other comparators on the bias (the sizing document, section 6). The 4/4 um capacitors of this study let 16 comparators enabling together lift VREF by 24 to 79 mV and VBT by 72 to 126 mV, which delayed a miss's clear to 1334 ps at ss_cold. VREF sits too low for an NMOS capacitor to invert, so VREF, VBP and VBT have PMOS capacitors to VDD and VBN has an NMOS one to VSS.

The bias is started from 0 V at wake and must reach its levels within the wake cycle. The drawn block does not, because its decoupling capacitors are charged from the core current, so the wake row (wake_time) fails while the bias is gated in sleep. This was found by a start from 0 V simulated outside the project's benches. The power-gate header and the search bench's wake run are not built (unbuilt:array_periphery, unbuilt:bench:search).

The table below gives the bias at each corner from `python3 benches/budget/bias_supply.py` of 2026-12-21 (operating points of the block alone at the corner's supply and at 10 % above it).

| Corner | VBN (V) | VDD - VBP (V) | VDD - VBT (V) | VREF (mV) | Core current (uA) | Block current (uA) | VREF change at +10 % VDD | Core current change at +10 % VDD |
|---|---|---|---|---|---|---|---|---|
| tt | 0.557 | 0.593 | 0.696 | 58.5 | 1.48 | 11.7 | +3.3 % | +3.4 % |
| ss_hot | 0.777 | 0.715 | 0.807 | 76.5 | 2.44 | 17.0 | +4.0 % | +4.1 % |
| ss_cold | 0.587 | 0.606 | 0.722 | 47.7 | 1.03 | 9.1 | +3.6 % | +3.7 % |
| ff_cold | 0.421 | 0.501 | 0.563 | 46.9 | 1.02 | 8.1 | +2.9 % | +2.9 % |
| ff_hot | 0.607 | 0.596 | 0.684 | 74.7 | 2.39 | 17.0 | +3.5 % | +3.5 % |
| sf_hot | 0.742 | 0.633 | 0.741 | 77.7 | 2.48 | 18.1 | +3.7 % | +3.7 % |
| fs_hot | 0.644 | 0.679 | 0.767 | 73.4 | 2.35 | 16.4 | +3.8 % | +3.9 % |

The block draws 11.7 uA at tt: the core's two branches, the VBN and VREF branches at the core current each, and four times the core current in the tail-bias branch. The resistors run at res_typ at every corner, because the table's corners set only the MOS process. `abbmatch word --resistor bcs` or `wcs` runs the word bench at the kit's resistor corners. In those runs of 2026-12-21 at tt, ss_hot, ss_cold and ff_cold every case passed, the bias current at tt moved from 11.7 uA to 9.2 uA (wcs) and 16.2 uA (bcs) while VREF moved by -3 % and +5 %, and the slowest clear was 1122 ps (ss_hot, bcs).

## 3 Word bench

The word bench (abbmatch/sizer/templates/word_bench.sp.j2, run by `abbmatch word`) contains one word of 16 schematic cells with its periphery and the bias block on a supply of its own. The wiring of ML and MLp is added as lumped capacitors from the extracted cell's wiring per cell (design/model.toml). Search lines and control come from ideal sources, every edge centred on its time in design/timing.toml. Each case is a run of two searches 5 ns apart, and the second is measured. The cases are listed below (stored word 0xA5C3).

| Case | First search | Measured search | Energy cycle |
|---|---|---|---|
| miss_c00 | the complement of the key, a miss in 15 columns | a miss in column 0 | yes |
| match | the complement of the word | a match | no, the cycle starts from a miss |
| wildcard | a match of the word with X in the columns of 0x0F0F | a match that differs in those columns | yes |
| miss_match_c00 | a miss in column 0 | a match, 5 ns later | no |

The bench measures the figures below, and `abbmatch word` fails on each limit.

| Figure | Measured as | Limit |
|---|---|---|
| delay | the rising search line of the miss column at 50 % VDD to MATCH falling through 50 % VDD (.meas TRIG/TARG) | the search_delay row, 1.2 ns |
| ML distance | ML at the strobe's 50 % crossing from the switching level of the word's own sense amplifier, found by a DC sweep of ML through a 1 mohm force after the transient | |
| controller offset | the offset at the comparator's input (a source in series with the pair's MLp gate, subtracted from MLp) that flips the measured search, found by bisection (six steps over 0.5 V) on reruns of the measured search from the stored state of the idle instant before it | |
| miss margin | the smaller of the ML distance and the controller offset, for a one-bit miss | the sense_margin row, 100 mV |
| match headroom | the controller offset that trips a matched or wildcard word | printed, no limit |
| node levels | in a matched search, the highest comparator output and trip and the lowest trip latch node between the edge and the window's close, from their rails | 10 % of VDD |
| energy | the supply charge of the word, of the bias and, for every line and control source, the charge it delivers, between the quiet instants 2.5 ns after the two search edges, and the word's charge through its precharge device, its tail, its second stage's load and its restoring device | end states of the periphery, ML and MLp within 5 % of VDD |

A rerun that does not reproduce the measured search's own result fails the bench, and a wrong search keeps no offset. A matched word's cycle energy is compared with a hand figure (ML and the precharge's inner node charged from zero, and the measured tail current over the open window), and a one-bit miss's tail energy with the measured tail current over the time from the window's opening to the trip. Each fails beyond 35 %. The tail current is read 100 ps after the edge, once it has settled. The bench prints each energy cycle and the array estimate at the energy row's corners in the budget's terms: the word's precharge (its supply current through the precharge device), its comparator (through the tail switch, the second stage's load and its restoring device), its logic (the rest of its supply), the control lines and the bias.

## 4 Results

The figures below come from `abbmatch word --corners all` of 2026-12-21 with the controller study's sizes, which design/sizes.toml held before the sizer wrote it (precharge 1.00 um, comparator tail 2.50 um, MLp sink 0.30/2.00 um, sense PMOS 0.30 um). The sized word's figures are given in the sizing document, section 6.

| Corner | Miss delay (ps) | Miss trip (ps) | Miss margin (mV) | Match headroom (mV) | Worst matched level (% VDD) | Miss then match delay (ps) |
|---|---|---|---|---|---|---|
| tt | 740 | 642 | 340 | 59 | 1.5 | 699 |
| ss_hot | 1114 | 956 | 168 | 66 | 1.9 | 1063 |
| ss_cold | 1071 | 907 | 176 | 59 | 1.6 | 952 |
| ff_cold | 628 | 563 | 496 or more | 59 | 1.3 | 557 |
| ff_hot | 733 | 636 | 301 | 51 | 1.9 | 728 |
| sf_hot | 882 | 758 | 215 | 51 | 1.8 | 857 |
| fs_hot | 911 | 788 | 254 | 51 | 1.8 | 895 |

Every search of every case is correct at every corner, and every energy cycle closes within 24 mV. The slowest miss clears after 1114 ps at ss_hot, 86 ps inside the 1.2 ns row. The miss margin is set by the controller offset everywhere, because the trip drains ML to about 0 V before the strobe, and the smallest is 168 mV at ss_hot. At ff_cold no offset inside the 0.5 V span turns the miss into a match, so the figure is a lower bound. The match headroom is 51 to 82 mV over every matched search (a resolution of 7.8 mV). It is not a row, but it is what the mismatch bench will draw against.

## 5 Energy

The search energy row (6 fJ per bit at tt) is not met. The estimate below assumes one matching word, 15 one-bit misses and a held key, so that 8 of the 16 search lines rise in each search. It sums 15 miss cycles and one wildcard match cycle of the word (the word's supply only), the control lines as 16 times the word's share, the bias once, and 8 x C_SL x VDD^2 with the hand model's search-line load over 16 words. The wiring of the control lines is not in it, because no layout of them exists yet. The table gives the figures of the same run as section 4.

| Corner | Miss cycle (fJ) | Match cycle (fJ) | Control lines (fJ) | Bias (fJ) | Search lines (fJ) | Search (pJ) | fJ per bit |
|---|---|---|---|---|---|---|---|
| tt | 157.5 | 90.8 | 235.7 | 70.5 | 396.6 | 3.157 | 12.33 |
| ss_hot | 135.5 | 72.4 | 178.2 | 92.2 | 316.3 | 2.692 | 10.52 |
| ss_cold | 118.9 | 57.3 | 177.8 | 49.7 | 316.8 | 2.386 | 9.32 |
| ff_cold | 184.0 | 95.2 | 305.8 | 54.2 | 487.9 | 3.703 | 14.47 |
| ff_hot | 150.4 | 91.6 | 198.3 | 92.0 | 323.2 | 2.961 | 11.57 |
| sf_hot | 149.1 | 84.8 | 187.2 | 97.9 | 317.9 | 2.924 | 11.42 |
| fs_hot | 136.0 | 82.8 | 188.8 | 89.0 | 321.3 | 2.722 | 10.63 |

The estimate stands as unmet:word_bench:energy_estimate. The miss cycles carry three quarters of it, and the bench splits a word's cycle by supply branch as below (tt, same run).

| Branch | Miss cycle (fJ) | Match cycle (fJ) |
|---|---|---|
| precharge (ML and the stack current until the trip) | 64.9 | 41.6 |
| comparator tail, over the 2 ns of the open window | 42.3 | 42.8 |
| second stage load and its restoring device | 5.2 | 0.7 |
| the rest: trip latch and driver, output latch, enable inverter, set and reset | 45.2 | 5.7 |

The hand figure of the matched cycle lies within 0.85 to 1.10 of the simulated one at every corner (90.8 fJ simulated against 88.7 fJ from the formula at tt). The levers are the comparator's on-time (a miss keeps its tail on for the whole window), the trip logic's switched capacitance (the trip node drives the precharge, the ML drain and the latch, each 0.6 to 1.5 um wide) and the ML peak at the trip (0.99 V at tt), which a faster comparator lowers. The sizer of issue 4 works on them. An earlier figure of this study (9.2 fJ/bit at tt, from a window between the search edge and the window's close) left out the reset, the control lines and half of each search line's charge.

## 6 Second analysis of the offset

The controller offset was compared once with a second simulation: the same restarted search with a source stepped in 10 mV steps on the reference side of that word's comparator (added to VREF, which subtracts it from MLp against the reference), run to the first step that flips the result (`abbmatch word --stepped --corners tt,ss_cold --cases miss_c00,match,wildcard,miss_match_c00` of 2026-12-21). The stepped figure is the midpoint of the last step that kept the result and the first that flipped it.

| Corner | Case | Bisection (mV) | Stepped (mV) | Difference (mV) |
|---|---|---|---|---|
| tt | miss_c00 | 339.8 | 335.0 | -4.8 |
| tt | match | 58.6 | 55.0 | -3.6 |
| tt | wildcard | 66.4 | 65.0 | -1.4 |
| tt | miss_match_c00 | 74.2 | 75.0 | +0.8 |
| ss_cold | miss_c00 | 175.8 | 165.0 | -10.8 |
| ss_cold | match | 58.6 | 55.0 | -3.6 |
| ss_cold | wildcard | 66.4 | 65.0 | -1.4 |
| ss_cold | miss_match_c00 | 66.4 | 65.0 | -1.4 |

The two agree within both analyses' resolutions and 5 mV (13.9 mV in all), which the command checks. The largest difference is a miss's, because a large offset on the reference side raises the pair's common mode, which one on the MLp side lowers.

## 7 Other controllers simulated

The controllers below were simulated on 2026-12-21 with the same kind of word (schematic cells, ideal sources) while this one was chosen. Their decks are not kept.

| Controller | Seen |
|---|---|
| PMOS pair with a 0.3/0.2 um diode mirror and a PMOS switch as the tail (about 28 uA) | a matched word's comparator output sat at 0.54 V at sf_hot, because the diode at 0.65 V left the MLp device 0.13 V of drain-source voltage; the output was never reset |
| MLp sink as a triode NMOS, fixed reference, MLp reset released with the edge | a matched word tripped at every corner, from the search lines' coupling into MLp |
| Common-gate NMOS sensing MLp, PMOS load from the bias | too little load current, so a miss never tripped at ss_cold and a match tripped at ff_cold |
| Common-gate NMOS from MLp with a replica gate bias | rail-level output, but its load current flows into MLp, so the sink had to carry several microamperes and the miss tripped after 1.45 ns at ss_cold |
| PMOS pair whose output side was loaded by an NMOS current source at half the tail current | at ss_hot the load sat in triode at 0.33 V overdrive and followed the output, so misses cleared late or not at all |
| Comparator switches below a 5/2 um tail device | the switch drew the tail's channel charge out of the tail node (-0.45 V) at every enable; with the switches moved below, two series switches starved the tail at 1.08 V |
| Comparator enabled by NAND(window, not trip) | at ss_cold the trip's inverse rose only 300 ps into the reset, so the comparator turned on at the edge |
| Any of these with a single-stage output | the pair's output could not rise above its tail node (about 0.8 V at ss_cold), so the trip latch's set device barely turned on |

## 8 Redesign for energy

The word periphery was redesigned in the steps below, each run in the word bench at tt and ss_hot before the next (`abbmatch word --corners tt,ss_hot --jobs 8` of 2026-12-22, on the sizes then committed: precharge 0.70 um, tail 4.15 um, sink 0.15/2.00 um, a release 80 ps after the edge and a window opened 300 ps before it). Step 5 was also run at every corner. The energies are those of the word bench's energy cycles at tt and its array estimate (section 5), and the slowest clear is the one-bit miss at ss_hot.

| Step | Change | Miss cycle at tt (fJ) | Match cycle at tt (fJ) | Control lines at tt (fJ) | Estimate at tt (fJ/bit) | Slowest clear at ss_hot (ps) | Kept |
|---|---|---|---|---|---|---|---|
| 0 | the word before the redesign | 148.8 | 98.1 | 222.4 | 11.80 | 1151 | |
| 1 | comparator enable NAND(WIN, tb), so that the tail stops at the trip | 125.0 | 98.0 | 223.8 | 10.41 | 1135 | yes |
| 2 | one set-reset latch: the output latch and its five control gates removed, MATCH an inverter on trip, the strobed sense on tb | 113.7 | 97.9 | 164.0 | 9.51 | 1005 | yes |
| 3 | ENB removed, the precharge's enable device on RST | 113.7 | 98.2 | 163.4 | 9.51 | 1005 | yes |
| 4a | trip driver 1.50/0.90 to 0.60/0.30 um, ML drain 0.60 to 0.30 um, strobe stack 0.60 to 0.30 um, restoring device on the enable instead of WIN | 136.4 | 97.5 | 134.6 | 10.73 | 1205 | no |
| 4b | 4a with the stop taken from MATCH | 142.8 | 97.5 | 135.4 | 11.10 | 1201 | no |
| 4 | 4a's widths and a keeper of 0.15/0.50 um instead of 0.15/3.00 um on trip, with the stop on tb and the restoring device on WIN | 99.3 | 97.0 | 147.0 | 8.60 | 999 | yes |
| 5 | dummy front ends with the same enable, second stage and latch, so that they stop at their trip as the words do | 99.4 | 99.6 | 147.0 | 8.61 | 999 | yes |

Step 1 alone saved 24 fJ a miss, the tail's energy after the trip. It also showed a hazard. At ss_hot tb took 200 ps after the start of the reset to rise through the large trip driver's gates, so the enable fell 100 ps before the edge instead of 300 ps, and the tail current 50 ps before the edge was 5.5 uA instead of 19 to 24 uA. Step 4 removes the cause by shrinking what tb drives, and at step 5 the tail is fully on 50 ps before the edge at every corner (12 to 28 uA).

Step 2 took two stages out of the clear (130 ps at ss_hot) and 59 fJ of control-line charge, because the output latch's preset and clear gates sat on RSTN and STB. Step 3 moved the precharge enable's 0.70 um gate from ENB to RST, which saves a line but not its load.

Steps 4a and 4b were dropped. With the restoring device on the enable, the enable rose while the latch was still being set and pulled the second stage's output back up against the comparator, which is negative feedback on the set. The trip moved 120 ps later and the restoring device drew 18 to 25 fJ a miss against the second stage. Taking the stop from MATCH instead removed the fight with the set but opened the window late after every reset (above). Step 4 keeps the smaller devices and the stop on tb and returns the restoring device to WIN.

At step 5 every result of the five cases is correct at all seven corners (`abbmatch word --corners all --jobs 8` of 2026-12-22), the slowest clear is 999 ps (ss_hot), the least miss margin 176 mV (ss_hot and ss_cold) and the least match headroom 74 mV. A miss then costs 99.4 fJ at tt: 49.2 fJ in the precharge, 28.2 fJ in the comparator (tail 23.5, second stage 1.0, restoring device 3.7) and 21.9 fJ in the latch and logic.

Two further changes were considered and not simulated. A single precharge device gated by NAND(RSTN, tb) would need a quarter of the two series devices' gate area, about 3.5 fJ a word and cycle, but the hand model's precharge is fitted to the two series devices, so it would need a refit. Merging MRST into RST would remove a line, but MLp must stay held after the edge while the old lines fall (R25 of "Design review of the architecture").

The stop is guarded by the word bench's check of a miss's tail energy against the tail current over the time from the window's opening to the trip. tests/test_comparator_stop.py applies tests/faults/comparator_runs_whole_window.patch, a deliberate test bug whose enable follows WIN alone, to a copy of the project and requires `abbmatch word` to fail on it. At the searched sizes the copy's miss spends 58.4 fJ in its tail against 25.5 fJ from the hand figure (a ratio of 2.29, against the 35 % bound), and its estimate rises from 8.10 to 9.78 fJ/bit at tt (`abbmatch word --corners tt --cases miss_c00,wildcard --jobs 2` of 2026-12-22 in a patched copy).

The sizes were then searched on this circuit (the sizing document, section 5).

## 9 Open items

The sizer sets the precharge, the MLp sink, the comparator tail, the sense amplifier, the MLp release and the window lead, and keeps this study's sizes for the rest of the controller (the sizing document). The word periphery, its dummy and the bias block are laid out and pass drc, lvs and pex in signoff. The energy estimate misses its row (unmet:word_bench:energy_estimate), at 8.10 fJ/bit at tt for the searched sizes on the redesigned controller, with the schematic word's ML and MLp wiring and ideal line and control sources, and the sizing document, section 8, records three attempts on it. The bias block fails the wake row while it is gated in sleep (tcam:spec:wake_time, section 2).
