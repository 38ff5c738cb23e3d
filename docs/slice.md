# Trimmed slice tcam_slice4

## 1 Design

tcam_slice4 holds four early-predict words of 16 cells with their periphery, the 16 column drivers, 12 load rows of comparison devices on every search line, 12 dummy comparator front ends on the shared bias and the bias block. Its search lines therefore carry the gates and wiring of 16 rows, as in the array, and its bias carries 16 comparators. It is drawn by abbmatch/layout/tcam_slice4.py from the same sizes record as its netlist (abbmatch/netlist/templates/tcam_slice4.sp.j2), and signoff signs it off with wire resistance (parasitics = "rc").

The parts are placed as below, from the bottom. The slice measures 256.93 by 181.16 um (46,559 um² in signoff's area figure) with the searched sizes of design/sizes.toml.

| Part | Cell | Size (um) | Place |
|---|---|---|---|
| column drivers | tcam_column, 16 abutted | 4.69 x 61.735 each | bottom, one under each column |
| array rows | tcam_cell (words) and tcam_load (load rows) | 4.69 x 5.47 each, rows 5.63 apart | above the drivers, word w in row 4w and load rows in the three rows above it |
| bank straps | Metal4 and Metal5 over each driver rail, two TopMetal2 straps | 77.39 wide | over the column drivers |
| supply buses | Metal3 to Metal5 and TopMetal1, VSS and VDD | 1.46 wide (TopMetal1 2.1) | in a channel right of the array |
| main straps | TopMetal2, VSS and VDD | 5.0 wide | over the channel, from the bank to the bias block |
| word periphery | ep_periphery | 50.49 x 15.125 | right of each word's row and the rows above it |
| dummy front ends | ep_dummy, three a word | 39.83 x 13.895 | in the periphery's band, beside it or turned over above it |
| bias block | search_bias | 67.72 x 28.98 | top of the periphery column |

Each column driver holds the key, its complement and the mask in three latches and drives SL and SLB through a NOR, a pre-driver and a final stage each, so that the two lines pass the same gates at the same depth (sizing document, section 1). It is drawn in ten bands of diffusion, the enable and key inverters, the three latches, the NORs, the pre-drivers and the final drivers from the bottom up, with the write driver's NORs, inverters and bit-line drivers above them, between eleven Metal1 rails.

The word periphery's Metal2 tracks are packed from the left, so that nets on one track keep their space, with two exceptions. ML takes the top track with an empty track below it, because on the track next to trip it coupled 10.6 fF into the node that cuts the precharge, and WIN and cen never run side by side, because WIN rises as cen must fall and coupled 3.9 fF into it. ML's coupling to trip is now 0.81 fF and the periphery is 0.41 um taller.

In each comparison stack of the cell the data device sits next to MLp and the search-line device next to ML. The data gates rise from the storage cells at the compare strip's ends, so the two stacks end in MLp there, under the MLp rail along the cell's top edge, and share their ML terminal in the middle, which a strap takes down to the thin ML rail below the strip. The rows leave 160 nm between a cell's MLp rail and the next row's VSS rail, the least Metal1 space, and every search line and bit line crosses the gap on Metal2. The load cell keeps the cell's footprint, search-line gates, pads and Metal2 lines, ties its data gates and stack ends to VSS and carries the four bit lines through as wires. The cell's pSD over its pull-up strips runs on to its side edges, because the implants of two abutted cells stood 0.26 um apart, under pSD.b.

ML and MLp of each word rise from the array's Metal1 rails through a via stack in the channel and cross to the periphery's tracks on Metal4. The control lines (RST, RSTN, MRST, WIN, STB) and the bias lines (VBN, VBP, VBT, VREF) run on vertical Metal3 trunks over the periphery column, each placed inside its track in the periphery so that it lands there with one Via2. The dummies' tracks take a short Metal4 jog to their trunk where the trunk does not cross them.

Each word's band (four array rows, 22.52 um) holds its periphery and three dummies. The generator tries every split of the three between a row beside the periphery, on its VDD rail, and a row turned over onto that rail above it, drops the splits whose turned-over row would come within the well clearance of the next band, and keeps the narrowest slice, with fewer turned-over dummies on a tie. With the searched sizes the periphery is 15.1 um tall and the dummy 13.9 um, so no turned-over row fits and all three dummies stand beside the periphery. At the earlier tails of 3.60 and 4.15 um one dummy stands beside it and two are turned over, and the slice is 171.69 um wide. The dummies' wells keep their clearance from the sense amplifier's own n-well, and their tap contacts on a shared rail line up with the periphery's.

Where a periphery's supply rail comes next to a row's, their two landings on the bus are joined into one piece of Metal2, because at a 4.15 um comparator tail they stood 0.13 um apart, under M2.b.

The supply grid is drawn by abbmatch/layout/supply_grid.py. The 16 column drivers draw their current together, so each of their eleven Metal1 rails is tied upward at every column boundary where the placed shapes leave room. The generator grows the Metal2 and Metal3 landings of each stack into the free room of the placed columns, keeping the wide-metal space of Metal2 and Metal3 from every shape, and keeps the stack with the most cuts. It fails with StackError when a rail takes no stack at all. Each rail has a Metal4 strap and a Metal5 strap over it across the bank (2.9 to 8.0 um tall, halfway to the next rail), and 16 TopMetal1 columns 3.05 um wide, VSS and VDD in turn over the column centres, tie the straps of their net through Via4 and TopVia1 arrays. Two TopMetal2 straps cover the bank, VSS over its upper half (33.385 to 61.77 um) and VDD over its lower half (0 to 28.385 um), 5 um apart as TM2.bR requires, and take the TopMetal1 columns through TopVia2 arrays.

The stacks found with the searched sizes are given below, as Via1, Via2 and Via3 cuts of each stack. The two rails of the final drivers' band take a stack at every boundary.

| Rail (um) | Net | Stacks | Cuts at an inner boundary | Cuts at the bank's right end |
|---|---|---|---|---|
| 0.15 | VSS | 1 | | 9, 30, 30 |
| 5.85 | VDD | 1 | | 6, 72, 72 |
| 11.78 | VSS | 1 | | 7, 72, 72 |
| 17.71 | VDD | 1 | | 6, 66, 72 |
| 23.64 | VSS | 17 | 7, 12, 12 | 7, 55, 72 |
| 29.705 | VDD | 17 | 7, 30, 30 | 9, 91, 91 |
| 36.605 | VSS (final drivers) | 17 | 6, 32, 32 | 6, 102, 102 |
| 46.265 | VDD (final drivers) | 17 | 9, 38, 38 | 9, 96, 96 |
| 52.33 | VSS | 17 | 2, 4, 9 | 6, 54, 55 |
| 55.745 | VDD | 17 | 9, 8, 8 | 9, 54, 54 |
| 61.245 | VSS | 16 | 1, 5, 30 | 6, 25, 49 |

The bottom rail lies under the column's SRCH line on Metal3, and over the three latch bands the column's Metal3 columns leave no gap for a landing at the boundaries, so the four lowest rails are tied only at the bank's right end, where their rails run on into the channel. They carry the enable inverter and the latches, whose currents are small. Every rail is also joined to its neighbours of the same net by the column's own Metal3 straps.

Two buses stand in the channel, VSS at x = 78.36 um and VDD at 82.26 um. Each is Metal3, Metal4 and Metal5 1.46 um wide with Via3 and Via4 arrays along its length, under TopMetal1 2.1 um wide with two TopVia1 columns. Every driver rail, array row and periphery, dummy and bias rail runs out to the bus of its net on Metal1 and ties to it with 4 Via1 and 8 Via2 cuts (12 Via2 where two rails share a landing). A TopMetal2 main strap 5.0 um wide covers each bus with a TopVia2 column. The VSS main strap rises from the bank's upper strap to the bias block's VSS rail, and the VDD main strap rises from the lower strap, which runs on past the end of the VSS strap, to the slice's top, so that neither strap crosses the other net.

The periphery, dummy and bias rails are thin Metal1 lines up to 171 um long (a periphery's VDD rail, which its dummies share), so they take a stack every 5 um along their length. The stacks reach a TopMetal1 strap on VSS and a TopMetal2 strap on VDD, each covering its rails and 2 um above and below them. The VSS straps run from the VSS bus and cross the VDD bus through gaps in its TopMetal1. Each stack holds 12 to 14 Via1 cuts, 30 to 144 cuts on each level up to Metal5, 6 to 35 TopVia1 cuts and, on VDD, 1 to 4 TopVia2 cuts.

The VDD and VSS port labels sit on TopMetal2 over the bank, VDD at (82.26, 14.19) um on the lower strap and VSS at (78.36, 47.575) um on the upper strap, where the chip's grid would feed the block.

The control lines reach only gates, and their trunks and jogs hold more metal than the kit's antenna ratio of 200 allows. Each gets an n+ diffusion tie of 0.6 by 0.6 um to the substrate below the first periphery, which the antenna deck counts as a protection diode. The tie is reverse biased at every level of its line, and Magic extracts it as no device, so it adds only its junction to the line.

Every port of the schematic is labelled on metal in the top cell, and the subcells carry no labels of their own. The ports include every net that a bench probes or sets: SL and SLB of each column (labelled at the top of the array, the far end from the drivers), ML and MLp of each word, the four storage nodes of every cell of the four words and the bias lines.

## 2 Sign-off

`signoff run signoff/tcam.toml` of 2026-12-23, on the balanced column drivers, the new supply grid and the searched sizes of design/sizes.toml, passed lock, drc, lvs and pex for the seven cells below and caught the fault missing_tap_ring in lvs of ep_periphery (faults: 1 of 1). The hold SNM row passed at every corner (389.93 mV at ff_hot, the least). `make supply-drop` passed on its extraction (review table, R20 and R26).

| Cell | Devices in the schematic | Area (um²) | Wiring (fF) |
|---|---|---|---|
| tcam_cell | 16 | 26.125 | 9.16 |
| tcam_load | 4 | 26.125 | 4.02 |
| tcam_column | 68 (72 drawn, the two final drivers in two fingers each) | 293.53 | 125.11 |
| ep_periphery | 36 | 763.66 | 78.19 |
| ep_dummy | 27 | 553.44 | 53.74 |
| search_bias | 16, and 2 rhigh resistors | 1962.5 | 124.80 |
| tcam_slice4 | 3,364, and 2 rhigh resistors | 46,559 | 7,192 |

The column driver gained the second key latch and the two key inverters, and grew from 41.3 to 61.7 um in height with its wider stages, which makes the slice 20.4 um taller. The periphery grew by the empty track below ML. The slice's extracted netlist holds 33,092 wire resistors, and its wiring grew from 4,862 to 7,192 fF, mostly through the straps over the column drivers and the periphery.

## 3 Searches through the column drivers

benches/slice/search.py runs the slice with its own drivers, either as rendered from the templates (with the hand model's per-cell wiring on ML, MLp and the search lines, as in the word bench) or as signoff extracted it. The words hold the cases of a set. Set a holds a match, a wildcard match and one-bit misses in columns 0 and 15, and set b one-bit misses in columns 2, 5, 10 and 13. SRCH is open at the start, so that the latches and the lines hold the complement of the key, and the first search runs on that key. SRCH then closes, KEY moves, and SRCH opens again one driver delay ahead of the measured edge of design/timing.toml. The driver delay is taken from a run of one column into its line load at the same corner. The bench reports where the lines really crossed, the level of the falling lines when the MLp reset is released, each word's result and delay, and how far VREF, VBT and VBN moved.

For each matched word the bench also gives how far MLp stands above the level that its reset held before the search, at its highest between the release and the window's close. That lift may be at most half of the idle reference at the corner, which leaves the other half to the comparator's offset, and the bench fails a run that exceeds it.

The balanced column drivers (sizing document, section 1), with the redesigned controller (controller study, section 8) at the searched sizes (sizing document, section 5), were run by `python3 benches/slice/search.py --corners tt,ss_hot,ss_cold,ff_cold,ff_hot,sf_hot,fs_hot --sets a --jobs 2` and `--corners tt,ss_hot,ss_cold --sets b --jobs 3` of 2026-12-23. Every word of both sets is correct at every corner. The lines crossed 3 to 8 ps after the edge, and the falling lines stood at 0.0 % of the supply at the release 120 ps after the edge. The figures are given below. The kicks are the largest rise of VREF and VBT above their idle levels while the window is open, over both sets.

| Corner | Least match headroom (mV) | Largest MLp lift (mV) | Lift bound (mV) | Miss delays (ps) | VREF kick (mV) | VBT kick (mV) |
|---|---|---|---|---|---|---|
| tt | 72 | -6.9 | 30.2 | 644 to 646 | 5.0 | 61.4 |
| ss_hot | 87 | -6.0 | 38.8 | 988 to 991 | 5.1 | 81.4 |
| ss_cold | 59 | -3.6 | 25.3 | 929 to 932 | 5.1 | 45.9 |
| ff_cold | 58 | -8.1 | 24.6 | 537 | 5.4 | 44.7 |
| ff_hot | 88 | -8.7 | 37.9 | 664 | 4.5 | 80.3 |
| sf_hot | 91 | -7.6 | 39.4 | 784 | 5.2 | 84.5 |
| fs_hot | 86 | -7.4 | 37.2 | 806 | 4.1 | 78.1 |

The slowest miss clears 991 ps after its line at ss_hot, 84 ps earlier than in the word bench with ideal edges, because the words' comparators start from the lead that the search chose. With the earlier drivers the same runs of 2026-12-22 gave the same headrooms within 1 mV and misses 4 to 38 ps faster (978 ps at ss_hot), because their SLB lines crossed up to 31 ps after the edge, and a delay is counted from the line while the comparator starts from the edge. The 16 tails of 7.00 um enabling together lift VBT by 45 to 85 mV, about twice the kick of the earlier 4.15 um tails, and the words still clear inside the search's 1080 ps guard.

The earlier runs below were made on 2026-12-22 by `python3 benches/slice/search.py --corners tt,ss_hot,ss_cold,ff_cold,ff_hot,sf_hot,fs_hot --sets a` and `--corners tt,ss_hot,ss_cold --sets b`, on the cell with the data device next to MLp, the controller before its redesign and the sizes of that time (precharge 0.70 um, tail 4.15 um). The old order is the cell of commit 963992a with its sizes (precharge 0.75 um, tail 3.60 um), run by the same bench on a checkout of that commit on the same day. The energy estimates come from `abbmatch word --corners all` on each. The lines crossed 2 to 31 ps after the edge, the columns whose SLB rises about 20 ps after those whose SL rises, because the SLB path of the driver passes one more inverter of the key latch. The falling lines stood at 4.1 % of the supply or less when the MLp reset was released (sf_hot), so the old lines had fallen in time. The bound on the lift is half of the idle VREF of the new runs.

| Corner | Least match headroom, old / new (mV) | MLp lift, old / new (mV) | Lift bound (mV) | Miss delay, SL columns 2 and 5, old / new (ps) | Miss delay, SLB columns 0, 10, 13 and 15, old / new (ps) | Energy estimate, old / new (fJ/bit) |
|---|---|---|---|---|---|---|
| tt | -9 / 85 | 70.3 / -19.4 | 30.0 | 694 / 698 | 709 / 713 | 11.91 / 11.80 |
| ss_hot | 1 / 103 | 77.1 / -23.2 | 38.7 | 1000 / 1065 | 1024 / 1086 | 10.25 / 10.25 |
| ss_cold | -49 (both trip) / 73 | 99.0 / -18.2 | 25.2 | 932 / 1015 | 957 / 1036 | 8.84 / 8.76 |
| ff_cold | 10 / 71 | 44.7 / -15.1 | 24.4 | | 615 / 605 | 14.08 / 13.76 |
| ff_hot | 20 / 102 | 57.6 / -21.7 | 37.8 | | 715 / 733 | 11.45 / 11.48 |
| sf_hot | 32 / 106 | 47.6 / -23.4 | 39.2 | | 847 / 885 | 11.35 / 11.41 |
| fs_hot | -10 (match trips) / 99 | 85.1 / -21.8 | 37.2 | | 851 / 879 | 10.36 / 10.34 |

With the new order every word of both sets is correct at every corner, and a matched word's MLp never rises above its reset level after the release. It stays 15 to 23 mV below it, because the falling old lines pull it down through their stacks while the reset still holds it, and the sink brings it back only slowly. The old order lifted it by 45 to 99 mV, past the bound at every corner, and tripped the matched words at ss_cold and fs_hot. The misses clear up to 79 ps later than in the old order (ss_cold), because the old order's lift also raised every miss's MLp towards the reference. The slowest miss clears 1086 ps after its line at ss_hot, 114 ps inside the 1200 ps row.

The word bench drives the lines from ideal 50 ps edges centred on the search edge. Its figures on the same two designs are given below (`abbmatch word --corners all` of 2026-12-22). The headroom here is the offset at the controller's input that trips a matched or wildcard word.

| Corner | Least match headroom, old / new (mV) | Miss delay, old / new (ps) |
|---|---|---|
| tt | 59 / 82 | 772 / 754 |
| ss_hot | 66 / 82 | 1160 / 1151 |
| ss_cold | 59 / 74 | 1126 / 1114 |
| ff_cold | 66 / 82 | 641 / 625 |
| ff_hot | 43 / 74 | 760 / 753 |
| sf_hot | 51 / 74 | 906 / 910 |
| fs_hot | 51 / 82 | 958 / 934 |

To tell the order from the new sizes, both benches were also run on a copy of this design with the old order planted by tests/faults/search_device_next_to_mlp.patch, at the new sizes. The slice (set a) then gave a least headroom of -7, 4, -45, 10, 22, 34 and -7 mV at tt, ss_hot, ss_cold, ff_cold, ff_hot, sf_hot and fs_hot, tripped the matched and wildcard words at ss_cold and the matched word at fs_hot, lifted MLp by 44 to 95 mV and cleared its misses at 606 to 1030 ps, within 9 ps of the old design. The word bench gave a least match headroom of 43 to 66 mV, misses 5 to 21 ps slower than with the new order, and 11.89 fJ/bit at tt. The order alone therefore accounts for the matched words' headroom, and the new order's lighter ML (26.2 against 29.8 fF at tt in the independent simulation of "Hand model of the search path", section 4) for the word bench's faster misses and 0.09 fJ/bit.

## 4 Matched words with the earlier stack order

This section records the study of the earlier order, in which the search-line device sat next to MLp, on the sizes of commit 963992a. The headroom is the least of VREF less the word's MLp between the MLp release and the window's close, so a negative figure means that MLp rose above the reference. At ss_cold the matched and wildcard words tripped with a headroom of -49 mV. The bias did not cause it, because VREF rose by only 8 mV. The new search lines did. In a matched column the rising line's search device had its data device off, but it sat next to MLp, so its gate overlap and, once it turned on, its channel charge came from MLp, and 16 such edges lifted MLp by tens of millivolts. With the ideal edges of the word bench the lines have settled 31 ps after the edge, while MLp is still held, and the reset removes the charge. The real lines cross up to 31 ps late and reach 90 % another 40 to 60 ps later, so part of their swing lands after the release at 80 ps. The sink then drained it slowly, least so at ss_cold, where it carries 0.52 uA and VREF sits only 50 mV above ground. The same lift shortened the misses, which cleared 60 to 190 ps earlier than in the word bench.

The runs below test that reading. The word bench (`abbmatch word --cases match,wildcard,miss_c00 --timing T`) was run with slower ideal edges centred on the edge, and the slice (set a) and the word bench with a later MLp release, each with a copy of design/timing.toml changed in that one value (build/release_study/). Note that the two benches measure headroom differently. The word bench gives the offset at the controller's input that would flip a matched word, and the slice gives the least of VREF less MLp, so only the trend down each column compares.

| Change | Least match headroom at ss_cold (mV), word bench or slice | Slice at ss_cold | Word-bench miss delay at ss_hot (ps) | Slice miss delay at ss_hot (ps) |
|---|---|---|---|---|
| none (50 ps edges, release at 80 ps) | 59 (word bench) | both trip | 1160 | 1024 |
| word bench at 100 ps edges | 35 | | 1140 | |
| word bench at 150 ps edges | 27 | | 1129 | |
| release at 120 ps | -10 (slice) | kept | 1170 | 1075 |
| release at 160 ps | 21 (slice) | kept | 1178 | 1112 |

A release at 160 ps keeps every word of the slice at the three corners, with a least headroom of 53 mV at tt, 49 mV at ss_hot and 21 mV at ss_cold. It costs the word bench 18 ps at ss_hot, which leaves 1178 ps against the 1200 ps row and outside the refinement's 3 % guard. `abbmatch size` with that release stopped as infeasible, because no comparator tail up to 8 um brings the hand-model delay within 900 ps, 25 % inside the row. At the refined sizes the hand model gives 941 ps at ss_hot with an 8 um tail (923 ps at a 120 ps release, 909 ps at 80 ps). design/timing.toml therefore kept the 80 ps release, and the failure stood as unmet:slice:matched_word_ss_cold.

Drivers that settle before the release were tried next, on the schematic slice only (set a, release at 80 ps, five variants of the column template and its [column] sizes in a scratch copy, build/h_driver/, on 2026-12-22). The variants are summarized below. Balanced means that SL and SLB are taken at the same depth from two key latches fed by equal inverters, and the final PMOS of the balanced variants is two devices in parallel.

| Variant | Driver | Least headroom, tt / ss_hot / ss_cold (mV) | Miss delay at ss_hot (ps) | Gate capacitance switched per line |
|---|---|---|---|---|
| committed | as in design/sizes.toml, which the stack-order change left alone | -9 / 1 / -49 (both trip at ss_cold) | 1024 | 28.9 fF |
| balanced | balanced, sizes as committed | -16 / -15 / -48 (trip at ss_hot and ss_cold) | 989 | |
| balanced, sharp | balanced, NOR 2.0/0.6, pre-driver 6.0/3.0, final 2 x 7.5 / 4.0 um | 39 / 46 / 14 | 1125 | |
| balanced, late fall | as above with a 5.0 um pre-driver PMOS and a 2.5 um final NMOS | 78 / 73 / 48 | 1160 | 42.0 fF |

Balancing alone made it worse, because the committed driver's late SLB fall had kept half of the columns' falling stacks on while the rising ones injected their charge, which tied MLp to the still low ML. Sharper rising edges kept every word at the three corners. The best variant also lets the falling line cross 50 to 70 ps after the rising one on purpose, and it stood at 35 % of the supply at ss_hot when MLp was released, which the old lines were meant never to do. It costs 13 fF more gate capacitance per line (about 0.7 pJ more a search for 16 columns at tt) and 136 ps of the miss delay at ss_hot. None was adopted, because each changes the column template, its layout and the sizer's column equations together, and the extracted slice was not run with any of them.

The cell now puts the data device next to MLp, which removes the cause itself: a matched column's rising line couples only into ML, which the precharge drives anyway, and into the stack's inner node, which the off data device keeps from MLp. Section 3 gives the result, and the 80 ps release and the committed drivers are kept.

The old order's lift was compared with a hand figure at ss_cold. The 16 search devices that turn on in the matched columns, with their data devices off, draw their channel charge, Cgg (VDD - Vt), from MLp and the inner nodes. With the fitted Cgg of 0.472 fF and threshold of 0.544 V of a 0.30/0.13 um device and 31.5 fF on MLp (the model's MLp of a word with the periphery's devices on it), the step is 128.5 mV if neither the reset nor the sink takes any of it off. The slice measured 94.8 mV at the new sizes, 0.74 of that figure. At tt, where the reset removes more of the charge before the release, it measured 68.2 mV against 186.0 mV (0.37), so the comparison holds only where the reset is slowest.

tests/test_stack_order.py runs the schematic slice at ss_cold (set a, the committed drivers) in a copy of the project and in a copy with the old order planted by tests/faults/search_device_next_to_mlp.patch, both at once. The product must keep every word with its lift within the bound, the old order must exceed the bound, and its lift must lie between half of the hand step and all of it. CI runs it in make test.

## 5 Extracted slice

### 5.1 Column driver

The column driver was redrawn with balanced SL and SLB paths and stages sized against their extracted wiring (sizing document, section 1). The single-column runs below put the schematic beside signoff's extraction of tcam_column (capacitance only), each driving the gates and wiring of 16 words on both lines, first with the key rising (SL rises, SLB falls) and then with it falling (`python3 benches/slice/search.py --columns --netlist extracted --corners tt,ss_hot,ss_cold,ff_cold,ff_hot,sf_hot,fs_hot` of 2026-12-23). The lead is the mean of SRCH's delays to a rising SL and a rising SLB, and the slice bench opens SRCH that far ahead of the edge. The fall column gives when the falling line reaches 10 % of the supply, counted from the rising line's half-supply point, the later of the two directions.

| Corner | SRCH to rising SL / SLB, schematic (ps) | SRCH to rising SL / SLB, extracted (ps) | SRCH to falling SLB / SL, extracted (ps) | Edges, extracted, rise / fall (ps) | Fall to 10 %, schematic / extracted (ps) | Peak current, extracted, VDD / VSS (mA) |
|---|---|---|---|---|---|---|
| tt | 275 / 271 | 362 / 348 | 286 / 311 | 52 / 49 | +10 / -13 | 1.37 / 1.56 |
| ss_hot | 428 / 423 | 583 / 560 | 462 / 501 | 80 / 77 | +21 / -21 | 0.77 / 0.87 |
| ss_cold | 440 / 433 | 599 / 574 | 459 / 497 | 71 / 68 | +5 / -43 | 0.76 / 0.88 |
| ff_cold | 183 / 181 | 236 / 227 | 191 / 206 | 35 / 34 | +11 / -3 | 2.36 / 2.61 |
| ff_hot | 268 / 267 | 353 / 340 | 291 / 315 | 54 / 56 | +25 / +3 | 1.28 / 1.36 |
| sf_hot | 332 / 330 | 451 / 434 | 373 / 401 | 63 / 67 | +36 / +1 | 1.06 / 1.06 |
| fs_hot | 345 / 341 | 455 / 438 | 359 / 392 | 70 / 65 | +10 / -13 | 0.94 / 1.11 |

The extracted column is 29 to 37 % slower than its schematic, against 63 to 71 % before, and its two lines rise within 9 to 25 ps of each other. Every falling line reaches 10 % of the supply no later than 3 ps after the rising line's half-supply point, where SLB fell up to 176 ps after SL rose before. The earlier driver took its SLB path through one more inverter of its only key latch, and its latch inverters, NORs and pre-drivers were drawn at the least widths against 4 to 16 fF of wiring each.

### 5.2 Searches on the extraction with capacitance only

The slice was extracted with capacitance only through a private copy of signoff/tcam.toml that sets parasitics "c" on the slice (`signoff run build/h_slicec/slice_c.toml --only pex` of 2026-12-23) and run by `python3 benches/slice/search.py --netlist extracted --extracted build/signoff/slice_c/netlists/tcam_slice4.spice --corners tt,ss_hot,ss_cold --sets a,b --klu --jobs 3` of the same day, on the design as committed (the balanced drivers, the supply grid and the periphery's track rules). SRCH was placed by the extracted column's lead. The results are given below.

| Corner | Lines cross (ps) | Falling lines at the release (% of VDD) | All falling lines below 10 % (ps) | Match and wildcard | Misses | VREF, VBT, VBN moves (mV) |
|---|---|---|---|---|---|---|
| tt | +16 to +27 | 0.0 | +2 | kept, headroom 69 mV, but trip rose to 65.5 % of VDD | never clear (sets a and b) | +11.5, +72.1, -97.2 |
| ss_hot | +23 to +41 | 0.5 | +1 | trip at once, read as misses | read as misses only because every word trips | +9.0, +70.4, -88.4 |
| ss_cold | +23 to +43 | 0.3 | -30 | trip at once, read as misses | as at ss_hot | +7.4, +51.1, -88.9 |

The lines now meet the column driver's part of the search. They cross within 43 ps of the edge, and every falling line stands below 0.5 % of the supply when MLp is released 120 ps after it, where they stood at up to 108 % before. The search still fails at every corner. No one-bit miss clears within the 1.2 ns row at any corner, and at ss_hot and ss_cold a one-bit miss is read as a match even after a complete reset, because the comparator does not trip within the window. The slice bench's runs above cover tt, ss_hot and ss_cold only. The other four corners, and the slow corners with the trip latch fully reset, were simulated outside the project's benches, and their figures are not carried here. Both causes lie in the word periphery, which was sized on its schematic in the word bench.

- The comparator trips late or not at all. The extracted ML and MLp of a word carry 28 and 40 fF of wiring, where the word bench gives them the cell's 13 and 15 fF (0.81 and 0.93 fF a cell). Most of MLp's extra load is its 22 fF to VSS, mostly to the next row's VSS rail, 160 nm away, which the single cell's extraction cannot see, and the comparator enable cen (10.4 fF, pulled down by two 0.15 um NMOS in series) reached ground about 300 ps later than in the schematic. At tt the misses' comparators had not tripped when the strobe came, and the strobed sense read their still precharged ML as a match. At ss_hot and ss_cold the comparator does not trip within the window, so a one-bit miss is read as a match even when its trip latch starts fully reset.
- The trip latch is not reset at the slow corners. tb carries 16.6 fF of wiring (15.5 fF in the periphery's own extraction) and trip 27.1 fF, and the 0.30 um reset device does not lift tb past the trip inverter's threshold within the 400 ps reset at ss_hot, so trip stays high, the precharge stays off and every word reads as a miss. A waveform of the earlier extraction at ss_hot showed tb at 0.88 V and trip at 0.97 V when the reset ended. In the table above this is why every word trips at ss_hot and ss_cold, and it masks the comparator's failure there.

Before the supply grid was merged, the trials below were run on the capacitance-only extraction of the same drivers (set a at tt, ss_hot and ss_cold, the same command with other tags, 2026-12-23). Each changes the periphery only. The energy is the word bench's estimate at tt (`abbmatch --sizes S word --corners tt,ss_hot --jobs 2`, or `abbmatch size --replay` for the last row).

| Trial | Match and wildcard at tt / ss_hot / ss_cold | Misses at tt | Misses at ss_hot and ss_cold | Energy at tt (fJ/bit) |
|---|---|---|---|---|
| drivers alone | kept (lift 41 mV, past its bound) / trip / kept | clear after 1916 to 1945 ps | never clear | 8.10 |
| ML on its shielded track | kept / trip / trip | clear after 1790 to 1814 ps | never clear | 8.10 |
| and a 1.20 um reset | kept at all three | clear after 1691 to 1721 ps | never clear | 8.33 |
| and a 1.20 / 0.60 um trip driver | kept at all three | clear after 1555 to 1583 ps | never clear | not run |
| and 0.60 um enable NMOS, WIN and cen apart | kept at all three | clear after 1534 to 1565 ps | never clear | 8.99, and 1088 ps at ss_hot |

The track rules of the second and fifth rows are kept, because they cost no energy. The wider devices are not, because each raises the word bench's estimate, the last also breaks the search's delay guard at ss_hot, and none lets a miss clear in time. The comparator must also be sized against the extracted ML and MLp, so the word periphery's sizing against its own extraction stands open (unmet:slice:extracted_search).

### 5.3 Search with wire resistance

Signoff's own extraction with wire resistance (build/signoff/tcam/netlists/tcam_slice4.spice, 33,092 resistors and 44,111 capacitors) was run at tt by `python3 benches/slice/search.py --netlist extracted --corners tt --sets a,b --klu --jobs 2` of 2026-12-23, 842 and 799 s for the two runs. The lines crossed 28 to 40 ps after the edge, their far ends rose in at most 57 ps, against 324 ps on the earlier grid, and the falling lines stood at 0.1 % of the supply at the release. The words failed as on the capacitance-only extraction. The matched and wildcard words were kept with 66 mV of headroom, but their trip rose to 72 % of the supply, and none of the six misses cleared. VREF moved by +6.1 and -3.1 mV, VBT by +68 mV and VBN by -115 mV. ngspice found a singular matrix at a load cell's storage node in the operating point and recovered by gmin stepping, which the bench accepts. ss_hot and ss_cold were not run with wire resistance, because the capacitance-only runs already fail there for the reasons above.

### 5.4 Earlier extractions

The runs of 2026-12-22 on the earlier drivers and grid are summarized below. On the cell with the search-line device next to MLp, signoff's extraction with wire resistance (set a, KLU) took 3,224 s at tt and 3,237 s at ss_cold. The lines crossed up to 325 ps after the edge, their far ends rose in 324 to 420 ps, and the falling lines stood at up to 96 % of the supply at the release, so the matched words tripped at tt and read as misses at ss_cold. With capacitance only, the redesigned controller at the searched sizes failed the same way (falling lines at 50 to 108 % of VDD at the release, misses clearing after 1950 ps at tt or never). The supply resistance of that layout was found later to be the larger cause: 46 ohm on VDD and 24 ohm on VSS were shared by all 16 drivers (section 1).

## 6 Open items

The rows below stay in signoff/pending.

| Row | Reason |
|---|---|
| tcam:spec:search_correct | fails on the extracted slice, where a one-bit miss at ss_hot and ss_cold is read as a match even after a complete reset (section 5.2); the search bench on tcam_array is not built |
| tcam:spec:search_delay_c00 to c15 | fail on the extracted slice, where no one-bit miss clears within the row at any corner (section 5.2); the search bench on tcam_array is not built |
| tcam:spec:sense_margin, sense_margin_ss_cold and sense_margin_corners | fail on the extracted word, where a one-bit miss at ss_hot and ss_cold is read as a match with no offset applied (section 5.2); the search_mc bench is not built |
| unmet:slice:extracted_search | the extracted slice's lines fall in time, but its search fails at every corner, because the word periphery was sized on its schematic: the comparator, loaded by the extracted ML and MLp, trips after the row or not at all within the window, and the trip latch is not reset at the slow corners (section 5) |
| unmet:slice:old_order_hand_step | at the searched sizes the old order's lift at ss_cold (61.0 mV) lies at 0.48 of the hand step of its injected charge (126.1 mV), below the stack-order case's lower bound of half, because the reset now holds MLp until 120 ps after the edge; the case stands as a strict xfail |
| unbuilt:klayout_pex | klayout-pex extracts the slice with capacitance only (budget document, section 1.12), but its compact netlist with wire resistance and signoff's `extracted` on it are not done |
| unbuilt:array_periphery | word-line drivers, strobe delay line and power-gate header are not drawn, so the slice's word lines and control lines are ports |
| unbuilt:bench:pattern | no bench writes a word through the write drivers yet |

The word periphery needs the next turn: the word bench's ML and MLp loads taken from the slice's extraction, the trip latch's reset, the comparator enable and the trip driver sized against the periphery's own extracted wiring, and the search run again, before the mismatch bench is built on the slice.
