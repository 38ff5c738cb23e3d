# Early-predict controller study

## 1 Controller

The early-predict word ends both comparison stacks of every cell at the word's MLp node. A search charges ML from zero, and a mismatched stack carries ML current into MLp. The controller must see that current early and cut the precharge. The hand model shows why a controller that waits for MLp to cross an NMOS threshold cannot work at ss_cold: one stack from a full ML stops carrying current once MLp reaches 0.448 V there (0.457 V in a DC sweep), which is below the threshold of the sensing device (section 4 of "Hand model of the search path"). The controller therefore holds MLp near ground and compares a small voltage on it with a reference, so that the stack always sees the full supply across it.

The word periphery (abbmatch/netlist/templates/ep_periphery.sp.j2) contains the parts below, with the start sizes of design/sizes.toml.

| Part | Devices | Function |
|---|---|---|
| Precharge | two series PMOS (ENB, TRIP) | charges ML from the search edge until the trip |
| ML reset and drain | NMOS on RST, NMOS on TRIP | discharges ML before the search and after a trip |
| MLp reset | NMOS on MRST | holds MLp at 0 V until 80 ps after the search edge, while the old search lines fall |
| MLp sink | NMOS on VBN | a mirror of the bias current, which absorbs leakage and coupling of a matched word |
| Comparator | PMOS pair (MLp against VREF), NMOS mirror load, PMOS tail on CEN | turns on at the search edge and off after the trip |
| Trip latch | dynamic node with keepers, reset by RSTN | holds TRIP, which cuts the precharge, drains ML and clears the output latch |
| Sense amplifier | inverter on ML | confirms a low ML at the strobe |
| Output latch | preset to match by RSTN, cleared by TRIP inside the window or by the strobed sense | drives MATCH |

The bias block (search_bias.sp.j2) is shared by the array and stays on while the array is awake. A saturated NMOS sets a reference current into a diode (VBN) and into a triode NMOS (VREF), so VREF follows the drop of an NMOS of the sink's kind at a set current. It draws 5 uA at tt.

The MLp reset is released 80 ps after the search edge (design/timing.toml). Without that hold the 16 rising search lines couple about 0.19 V into MLp through the search devices' gates, and the weak sink takes nanoseconds to remove it, so a matched word trips. The same hold keeps the old key's lines from clearing a word that matches the new key (case 3 of the second review) for the 80 ps that the lines take to fall.

## 2 Word bench

The word bench (abbmatch/sizer/templates/word_bench.sp.j2, run by `abbmatch word`) contains one word of 16 schematic cells with its periphery and the bias block. The wiring of ML and MLp is added as lumped capacitors from the extracted cell's wiring per cell (design/model.toml). Search lines, control and strobe come from sources. The stored word is 0xA5C3, and each search line of the old key falls while the new key's line rises at the edge. The cases are a one-bit miss in column 0, a full match and a wildcard match (X in the columns of 0x0F0F). One miss column serves, because the schematic cells carry no wiring resistance (an earlier run of the same sizes gave equal figures for columns 0 and 15). After the transient, the bench forces ML through a resistor and sweeps it to find the switching level of the word's own sense amplifier, and the margin is the distance of ML at the strobe from that level on the correct side.

`abbmatch word` fails when a result is wrong (a latch that holds the wrong level, a matched word that trips, a mismatched word that does not), when a miss clears later than the search_delay row (1.2 ns) or when a margin is below the sense_margin row (100 mV). It runs in CI.

## 3 Results

The figures below come from `abbmatch word --corners all` of 2026-12-21 with the sizes of design/sizes.toml. Energy is the supply charge of the word and the bias block from the search edge to the end of the window, times VDD.

| Corner | Miss: trip (ps) | Miss: clear (ps) | Miss: ML peak (V) | Miss: margin (mV) | Miss: energy (fJ) | Match: margin (mV) | Match: energy (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 555 | 681 | 0.838 | 576 | 122.2 | 620 | 138.7 |
| ss_hot | 872 | 1083 | 0.786 | 510 | 88.9 | 540 | 84.5 |
| ss_cold | 802 | 1028 | 0.778 | 523 | 90.6 | 540 | 92.4 |
| ff_cold | 385 | 466 | 0.983 | 623 | 176.6 | 696 | 230.2 |
| ff_hot | 601 | 725 | 0.860 | 507 | 105.0 | 564 | 108.7 |
| sf_hot | 699 | 870 | 0.909 | 552 | 97.5 | 512 | 103.7 |
| fs_hot | 754 | 908 | 0.714 | 468 | 94.5 | 596 | 93.5 |

Every case is correct at every corner. The slowest miss clears after 1083 ps at ss_hot, 117 ps inside the 1.2 ns row, and the smallest margin is 468 mV (a miss at fs_hot).

## 4 Energy

The search energy row (6 fJ per bit at tt) is not met. From the tt figures above, one search with one matching word costs 15 x 122.2 fJ + 138.7 fJ = 1.97 pJ in the words (with the bias block counted in every word, about 10 fJ of each). The 16 search lines add about 0.39 pJ if the key is held between searches, so that 8 lines rise in each search (8 x 34.4 fF x 1.2 V x 1.2 V, with the hand model's search-line load). The estimate is 2.36 pJ, or 9.2 fJ per bit. This estimate is listed as unmet in signoff/pending.

The mismatched word's ML still rises to 0.84 V at tt before the trip, because the controller needs 555 ps from the search edge. Most of a mismatched word's energy is the precharge current that flows through the conducting stack until the trip. Energy per mismatched word is therefore set by the trip latency, which the sizer must shorten (a faster comparator and fewer stages between it and the precharge), and by the comparator's tail current.

## 5 Other controllers simulated

The controllers below were simulated on 2026-12-21 with the same kind of word (schematic cells, ideal sources) while this one was chosen. Their decks are not kept.

| Controller | Seen |
|---|---|
| MLp sink as a triode NMOS, fixed reference, MLp reset released with the edge | a matched word tripped at every corner, from the search lines' coupling into MLp |
| MLp sink as a triode NMOS, MLp reset held 120 ps | correct at every corner with a reference near 90 mV, but a matched word's MLp came within 45 mV of it at ff_hot, and the trip took 1.29 ns at ss_cold |
| Common-gate NMOS sensing MLp, PMOS load from the bias | too little load current, so a miss never tripped at ss_cold and a match tripped at ff_cold |

## 6 Open items

The sizer, which must set these sizes from the specification table and refine them over the corners, is not built (unbuilt:sizer). The word periphery is not laid out (unbuilt:word_periphery). The energy estimate of section 4 misses its row (unmet:word_bench:energy_estimate).
