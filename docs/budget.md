# ngspice cost budget

The cost of a transistor-level search on the 16-word by 16-bit NOR ternary CAM was measured on throwaway schematic netlists written by `benches/budget/throwaway.py`. These netlists are not the design. They contain the 16T cell of `abbmatch/netlist/templates/tcam_cell.sp.j2` with the sizes of `design/sizes.toml`, and per word a 0.5 um precharge PMOS on ML, a 1 um NMOS that holds MLP near ground, a 0.5 um ML reset NMOS and a small sense inverter on ML. Every search line (SL and SLB of each column) is driven by a pair of CMOS inverters from its own PULSE source. Bit lines and word lines are tied to VSS, and the storage nodes are set by `.ic`.

All runs were made on 2026-12-21 with ngspice-45 (built with KLU) and the IHP SG13G2 PSP models of `cornerMOSlv.lib mos_tt`, at 1.2 V and 27 C, in one ngspice process with `OMP_NUM_THREADS=1` and `num_threads=1`. No two runs overlapped. The machine had 8 cores and other work, with a one-minute load average between 0.3 and 2.0 at the start of each run. Run folders, decks, logs and `result.json` files are under `build/budget/<run>/` and are not committed.

## 1 Search cost

### 1.1 Search cycle

One search is simulated over 5 ns with 50 ps edges. The search key is 0xA5C3. The lines of the previous key (its complement) fall during reset while ML is held low, and the lines of the new key rise at the search edge, so each of the 32 lines switches once and no discharge path is open during precharge.

The events of the cycle are listed below.

| Event                              | Time (ns) |
| ---------------------------------- | --------- |
| Previous key released              | 0.1       |
| ML reset released                  | 0.6       |
| Precharge on                       | 0.7       |
| Precharge off                      | 2.0       |
| Search edge                        | 2.2       |
| End of sense                       | 5.0       |

The stored patterns are given in the next table. Word 0 misses by one bit in column 0 in both netlists.

| Netlist          | Words | Stored pattern                                                   |
| ---------------- | ----- | ---------------------------------------------------------------- |
| word             | 1     | key with bit 0 inverted                                          |
| 16 x 16 array    | 16    | words 0 to 14 key with bit w inverted, word 15 the key (match)   |

### 1.2 Settings

The four settings compared are given below. Each run is a separate ngspice process in its own run folder.

| Settings  | Options                                          | Analysis              |
| --------- | ------------------------------------------------ | --------------------- |
| default   | none                                             | `.tran 10p 5n`        |
| fast      | `.options reltol=1e-3 method=gear`               | `.tran 10p 5n 0 10p`  |
| fast+KLU  | as fast, plus `.options klu`                     | `.tran 10p 5n 0 10p`  |
| ref1p     | none                                             | `.tran 1p 5n 0 1p`    |

Note that reltol=1e-3 is the ngspice default, and that ngspice limits the step of `.tran 10p 5n` to the 10 ps print step by itself. Every 10 ps run accepted 538 time points and rejected none, so fast differs from default only in the integration method (gear instead of trapezoidal).

### 1.3 Cost table

The cost of every run is listed in the table below. Devices counts the sg13_lv_nmos and sg13_lv_pmos instances (PSP devices). Wall s is taken by `time.perf_counter` around the ngspice process, analysis s is ngspice's own `Total analysis time` from `rusage all`, and CPU s is the user plus system time of the process. This ngspice build prints no CPU time line of its own in `rusage`. Every run was started by `python3 benches/budget/throwaway.py` with the arguments given in the last column.

| Run             | Netlist        | Devices | Settings | Simulated ns | Wall s           | Analysis s | CPU s  | Wall s per ns | Arguments                       |
| --------------- | -------------- | ------- | -------- | ------------ | ---------------- | ---------- | ------ | ------------- | ------------------------------- |
| words01-default | word           | 389     | default  | 5            | 6.85             | 5.75       | 6.81   | 1.37          | `--words 1 --settings default`  |
| words01-fast    | word           | 389     | fast     | 5            | 7.62             | 6.39       | 7.57   | 1.52          | `--words 1 --settings fast`     |
| words01-klu     | word           | 389     | fast+KLU | 5            | 6.56             | 5.12       | 6.54   | 1.31          | `--words 1 --settings klu`      |
| words01-ref1p   | word           | 389     | ref1p    | 5            | 44.31            | 43.00      | 44.14  | 8.86          | `--words 1 --settings ref1p`    |
| words16-default | 16 x 16 array  | 4304    | default  | 5            | 112.45           | 98.79      | 111.77 | 22.49         | `--words 16 --settings default` |
| words16-fast    | 16 x 16 array  | 4304    | fast     | 5            | 106.59           | 93.43      | 106.36 | 21.32         | `--words 16 --settings fast`    |
| words16-klu     | 16 x 16 array  | 4304    | fast+KLU | 5            | 86.73            | 75.22      | 86.47  | 17.35         | `--words 16 --settings klu`     |

Netlist expansion and parsing take 18 to 21 s of every array run and 1.1 to 2.0 s of every word run, as ngspice reports them in the runs of sections 1.3 and 1.4. This is a fixed cost per process, independent of the simulated time.

### 1.4 Repeatability

Every run of section 1.3 was repeated once, with `--run-name <run>-r2` added to the same arguments. The repeat runs are listed below.

| Run                  | Wall s | Analysis s | CPU s  | Wall s per ns |
| -------------------- | ------ | ---------- | ------ | ------------- |
| words01-default-r2   | 5.21   | 3.94       | 5.20   | 1.04          |
| words01-fast-r2      | 6.09   | 4.85       | 6.09   | 1.22          |
| words01-klu-r2       | 5.79   | 4.54       | 5.78   | 1.16          |
| words01-ref1p-r2     | 36.34  | 35.50      | 36.27  | 7.27          |
| words16-default-r2   | 107.91 | 95.49      | 107.68 | 21.58         |
| words16-fast-r2      | 104.06 | 92.06      | 103.89 | 20.81         |
| words16-klu-r2       | 89.66  | 76.70      | 89.27  | 17.93         |

The array runs agree within 5 % between the two passes, while the word runs differ by up to 31 % (words01-default against words01-default-r2). The differences between default, fast and fast+KLU on the word lie within that spread. Every repeat run printed the same measured figures as its first run.

After the first two passes the generator was changed to render the design's own cell template (abbmatch/netlist/templates/tcam_cell.sp.j2) in place of its inline copy of the same 16 devices. Every run was then repeated once more with `--run-name <run>-r3` (the 1 ps reference of the array excepted, which was never run), as listed below.

| Run                  | Wall s | Analysis s | Wall s per ns | tdis_ml0 (ps) |
| -------------------- | ------ | ---------- | ------------- | ------------- |
| words01-default-r3   | 5.89   | 4.50       | 1.18          | 171.38        |
| words01-fast-r3      | 6.49   | 5.26       | 1.30          | 172.37        |
| words01-klu-r3       | 6.63   | 5.22       | 1.33          | 172.37        |
| words01-ref1p-r3     | 39.25  | 37.88      | 7.85          | 170.90        |
| words16-default-r3   | 100.17 | 88.48      | 20.03         | 179.02        |
| words16-fast-r3      | 102.59 | 89.10      | 20.52         | 179.82        |
| words16-klu-r3       | 82.67  | 70.16      | 16.53         | 179.82        |

The third pass printed the same tdis_ml0 as the first to every digit, so the netlists are equal in effect, and its costs lie within the spread of the first two passes.

### 1.5 Extracted cell

The runs below were made on signoff's extraction of tcam_cell (build/signoff/tcam/netlists/tcam_cell.spice, 16 devices and 9.7 fF of wiring) by `python3 benches/budget/extracted_cell.py BENCH --settings S`, in the folders build/budget/cell-BENCH-S/. The SNM bench is the committed deck benches/snm.sp at 1.08 V, four DC sweeps of 217 points each. The write transient writes a 1 into storage cell 1 and a 0 into storage cell 0 over 3 ns at 1.2 V.

| Run | Bench | Settings | Simulated ns | Wall s | Analysis s | Wall s per ns | Figure |
|---|---|---|---|---|---|---|---|
| cell-snm-bench | SNM | bench (5 mV step) | DC | 0.41 | 0.19 | | hold_snm_mv = 448.92 |
| cell-snm-reference | SNM | 1 mV step, reltol=1e-6 | DC | 1.44 | 1.20 | | hold_snm_mv = 448.99 |
| cell-write-default | write | default | 3 | 0.33 | 0.10 | 0.11 | twrite0 = 43.00 ps |
| cell-write-fast | write | fast | 3 | 0.34 | 0.11 | 0.11 | twrite0 = 42.44 ps |
| cell-write-klu | write | fast+KLU | 3 | 0.34 | 0.12 | 0.11 | twrite0 = 42.44 ps |
| cell-write-ref1p | write | ref1p | 3 | 1.09 | 0.84 | 0.36 | twrite0 = 43.17 ps |

The SNM bench costs under half a second per corner, so its seven corners are negligible in the budget. The extracted cell alone is too small to show the per-device cost of extraction, which the slice will measure.

### 1.6 Hand model

`abbmatch model fit --jobs 2` simulates 28 characterisation decks (two devices at seven corners, a current deck and a drain-capacitance deck each, 19 geometries per deck) on two ngspice processes and fits 14 device expressions. On 2026-12-21 it took 2 min 12 s of wall time and 723 s of CPU time on this 8-core machine, most of it in the fits, whose linear algebra runs on every core that numpy finds. The fit runs only when the models or the grid change, never in CI.

CI runs `abbmatch model check --corners tt,ss_cold` (make model-check), which repeats the eight decks of those two corners and compares the held-out geometries with the committed fit. It took 6 s of wall time on 2026-12-21.

### 1.7 Word bench

`abbmatch word --corners all` (make word-check) runs five cases at each of the seven corners. Each case is a main run and an offset run, each one ngspice process with one thread. The main run is a transient of 7.9 ns (two searches 5 ns apart and the idle time up to the second search's quiet instant) on a word of 16 schematic cells with its periphery and the bias block, followed by a DC sweep of the sense amplifier at a 5 mV step. The offset run repeats the measured search eight times from its idle state, 2.5 ns each (no offset, the whole span and six bisection steps). The runs below were made by `python3 benches/budget/word_reference.py` on 2026-12-21, one at a time on an otherwise idle core.

| Run | Settings | Main and offset run, wall s |
|---|---|---|
| word-tt-miss_c00-bench | bench | 20.2 |
| word-tt-wildcard-bench | bench | 22.3 |
| word-ss_hot-miss_c00-bench | bench | 20.5 |
| word-ss_hot-wildcard-bench | bench | 19.2 |
| word-tt-miss_c00-ref1p | ref1p | 139.9 |
| word-tt-wildcard-ref1p | ref1p | 153.6 |
| word-ss_hot-miss_c00-ref1p | ref1p | 157.0 |
| word-ss_hot-wildcard-ref1p | ref1p | 147.9 |

The 28 cases of that run therefore cost about 9.5 core-minutes. The present bench has 35 cases, with a second one-bit miss through the cell's other stack, and every run also carries one dummy comparator front end multiplied by 15 on the bias. The dummy adds about a quarter to a run's CPU time (22.3 s against 17.8 s a run, averaged over `abbmatch word --cases miss_c00,wildcard` at three and four corners on 2026-12-22), and 15 separate front ends cost half as much again as the multiplied one. The whole command on two ngspice processes is given in section 3.

The redesigned controller at the searched sizes was compared with the reference again by the same script (`python3 benches/budget/word_reference.py --corners tt` and `--corners ss_hot` of 2026-12-22, run side by side on six otherwise free cores). The bench runs took 19.1 to 20.6 s and the reference runs 132.0 to 139.4 s, main and offset run together. The delay, the trip, ML at the strobe and at its peak, the sense level and every charge (word, lines, control, bias, precharge, tail) agree within 0.62 %, and both offset bisections give the same bracket (296.9 to 304.7 mV and 125.0 to 132.8 mV for the miss, 62.5 to 70.3 mV and 70.3 to 78.1 mV for the wildcard match). The one figure outside 2 % is the matched comparator output's highest level, 0.93 against 1.01 mV at tt (8.4 %) and 1.14 against 1.11 mV at ss_hot (3.1 %). These are 0.08 and 0.03 mV apart, under 0.01 % of the supply, against that level's bound of 10 % of the supply.

### 1.8 Sizer

`abbmatch size` first computes the start sizes and the hand-model splits in Python, with small ngspice operating points of the bias block, and then runs its search (the sizing document, section 5). Each of the search's 150 evaluations is 14 main runs and 14 offset reruns of the word bench (section 1.7): a one-bit miss and a wildcard match at each of the seven corners, each rerun applying only its bound.

The whole search, `abbmatch size --jobs 7` of 2026-12-22 (make size), took 59.7 minutes of wall time on this machine while other work shared it. Its CPU time was not recorded. It is estimated from two measured runs of the same commit: an 8-evaluation search (`abbmatch size --jobs 8 --evaluations 8`) took 20 min 20 s of user time and the replay (`abbmatch size --replay --jobs 8`) 8 min 42 s, so an evaluation costs about 116 s of CPU time and the start about 290 s. The whole search is therefore about 295 core-minutes. It runs in `make size` and in `make size-search-check`, which `make release` runs, and never in CI.

CI's size stage (`make size-check`) replays the search: the start sizes again and the chosen point and runner-up simulated again. On 2026-12-22 `abbmatch size --replay --jobs 8` took 137 s of wall time and 529 s of CPU time on this machine, and `make size-check` on two cores took 295 s in the clean-clone run of section 3. The ten-point refinement that it replaces took 9 min 10 s of wall time and 28 min 41 s of CPU time here, and 543 to 813 s on two cores in CI.

### 1.9 Slice

benches/slice/search.py runs one 7.5 ns transient of tcam_slice4 a corner and set of cases (two searches, the second measured), with `.options reltol=1e-3 method=gear rshunt=1e12` at a 10 ps maximum step, after a 3 ns run of one column's drivers. The 1 Tohm shunt on every node was added because the load rows' inner stack nodes, between two devices that are off, left the first schematic run at ss_cold six times slower than at tt. The runs below were made on 2026-12-22 on this 8-core machine, with five to eight ngspice processes running at once, so their wall times are upper bounds. Wall s is the time from the deck's writing to the log's last line.

| Netlist | Devices and parasitics | Runs | Wall s a run | Wall s per ns |
|---|---|---|---|---|
| schematic | 3,028 MOS, 2 rhigh, the model's wiring on ML, MLp and the lines | 6 (sets a and b at tt, ss_hot, ss_cold) | 140 to 186 | 19 to 25 |
| schematic, 1 ps reference | as above, default integration at a 1 ps step | 1 (set a at tt) | 775 | 103 |
| extracted, capacitance only | 3,092 MOS, 2 rhigh, 11,668 capacitors | 6 (sets a and b at tt, ss_hot, ss_cold) | 182 to 252 | 24 to 34 |
| extracted, capacitance only, 1 ps reference | as above, default integration at a 1 ps step | 1 (set a at tt) | 1,148 | 153 |
| extracted with wire resistance | 3,092 MOS, 2 rhigh, 22,349 resistors, 39,058 capacitors | 3 (set a at tt, ss_hot, ss_cold) | more than 5,880, stopped unfinished | more than 780 |
| extracted with wire resistance, KLU | as above, with `.options klu` | 2 (set a at tt and ss_cold) | 3,224 and 3,237 | 430 and 432 |
| extracted with wire resistance, no KLU, again | as above, without KLU | 1 (set a at tt) | more than 3,300, stopped unfinished | more than 440 |

The first runs with wire resistance were stopped after 98 minutes without a result. With the KLU solver the runs at tt and ss_cold took 3,224 and 3,237 s, of which ngspice counted 3,162 and 3,172 s as analysis. ngspice warned of a singular matrix at the load cells' inner nodes and stepped gmin in their operating point even with the shunt. The netlist's resistors run from 2 mOhm to 1 POhm, 797 of them above 1 MOhm on pieces of VDD, and a reduction of such a network before simulation was not tried. A slice with wire resistance therefore does not fit in CI as it stands, while the capacitance-only extraction costs about 1.3 times the schematic.

The schematic runs of the cell with the data device next to MLp (slice document, section 3) were made on 2026-12-22 with three to seven ngspice processes at once on this 8-core machine. Each 7.5 ns run took 56 to 68 s as ngspice counted it (51 to 63 s of analysis), 7.5 to 9.1 s per simulated ns, over the seven corners of set a and the three of set b. The runs of the earlier cell on a checkout of commit 963992a, made the same day in the same way, took 64 to 70 s. The earlier 140 to 186 s of the table above were measured with five to eight processes running, and the difference was not examined further.

The runs below were made on 2026-12-23 on the balanced column drivers and the new supply grid (slice document, sections 3 and 5), with `.options klu` on the extracted netlists and three to seven ngspice processes at once on this 8-core machine. Each is one 7.5 ns transient, and the times are ngspice's own.

| Netlist | Devices and parasitics | Runs | Wall s a run | Wall s per simulated ns |
|---|---|---|---|---|
| schematic | 3,220 MOS, 2 rhigh, the model's wiring | 10 (set a at seven corners, set b at three) | 79 to 83 (tt and ss_hot) | 10.5 to 11.1 |
| extracted, capacitance only, KLU | 3,364 MOS, 2 rhigh, capacitors only | 6 (sets a and b at tt, ss_hot, ss_cold) | 68 to 76 | 9.1 to 10.1 |
| extracted with wire resistance, KLU | 3,364 MOS, 2 rhigh, 33,092 resistors, 44,111 capacitors | 2 (sets a and b at tt) | 799 and 842 | 107 and 112 |

The run with wire resistance now costs about 11 times the capacitance-only run, against 15 times on the earlier grid, and a quarter of the earlier run's 3,224 s, although the netlist holds half as many resistors again. The single-column runs that place SRCH take 2 to 3 s each.

### 1.10 Stack-order case

tests/test_stack_order.py copies the project twice, plants the old stack order in one copy and runs the slice bench at ss_cold (set a, one column run and one slice run) in both copies at once, on two ngspice processes. On 2026-12-22 the module took 72 s of wall time and 142 s of CPU time on this machine (`python -m pytest tests/test_stack_order.py`). It runs in make test, on the CI's two cores, so it adds about 75 s to the test stage.

### 1.11 Supply-drop check

`make supply-drop` reads signoff's extraction of tcam_slice4 with wire resistance, runs one column and one word at each of the seven corners, solves the VDD and VSS meshes and then runs the tests marked extraction. The column run is a transient of the extracted tcam_column into its line load, 4 ns in the runs of the table below and 7 ns since the key is also taken back down, so that each line rises once. The word run is the word bench's main run of miss_c00 (section 1.7) without its offset run. Each run is one ngspice process with one thread. The stage times below come from `taskset -c 0,1 make supply-drop` of 2026-12-23 on this machine, on signoff's present extraction (22,889 resistors and 3,238 devices), with the check's default of two processes.

| Stage | Wall s |
|---|---|
| reading the extraction and finding the meshes and loads | 0.2 |
| 7 column runs (2.2 to 3.2 s each) and 7 word runs (6.1 to 6.8 s each) on two processes | 33.1 |
| solving both meshes at the seven corners | 0.1 |
| the comparison tests, one column run at tt and then four with a supply resistor, on one process | 11.8 |
| whole target | 46.6 |

The whole target took 75 s of CPU time. It runs in CI as the stage after signoff. A run of .ci/run on a clean clone of commit 15bc9fd of 2026-12-23, confined to two cores and without ../shared beside it, reached the stage after 1028 s and ended there at 1075 s, failing the check on the earlier grid. On the present grid's extraction (33,092 resistors and 3,366 devices) `make supply-drop` of 2026-12-23 took 48 s of wall time on two processes and passed, and the VSS comparison of each word's sink and mirror with the bias block added about 0.04 s. With the 7 ns column runs it took 72 s and passed, its worst drop 11.2 mV on VSS at ff_cold.


### 1.12 klayout-pex

`make pex-compare` runs klayout-pex 0.11.1 (pinned, in build/kpex-venv on Python 3.12, which .ci/run installs) with its 2.5D engine and coupled capacitance on every cell of signoff/tcam.toml, writes build/pex/CELL.spice and compares each net's capacitance with signoff's Magic extraction (abbmatch/measure/pex_compare.py). klayout-pex keeps the schematic's device names, so its numbered inner nets are named through the device terminals. A net that differs by more than 30 % is reported, and a cell fails if klayout-pex carries less than half of Magic's capacitance on the nets that both name. The run of 2026-12-23 (`make pex-compare`, one thread) gave the figures below.

| Cell | Nets compared | klayout-pex / Magic (fF) | Share | Largest differences | Wall s |
|---|---|---|---|---|---|
| tcam_cell | 13 | 11.34 / 13.42 | 84 % | SL and SLB -21.8 % | 5.0 |
| tcam_load | 2 (8 named in one netlist only) | 2.51 / 3.16 | 79 % | SL and SLB -20.7 % | 4.4 |
| tcam_column | 32 | 138.64 / 188.90 | 73 % | KMASK -36.0 %, WM -34.2 %, srchb -30.9 % | 14.7 |
| ep_periphery | 22 | 91.47 / 122.76 | 75 % | MLP -32.5 %, trip -31.1 % | 8.5 |
| ep_dummy | 18 | 61.86 / 82.94 | 75 % | cen -29.9 %, WIN -29.1 % | 8.1 |
| search_bias | 4 (8 named in one netlist only) | 66.27 / 113.80 | 58 % | VREF -47.1 %, VBT -43.8 %, VBN -42.6 % | 5.4 |
| tcam_slice4 | 378 (1,176 named in one netlist only) | 3,916 / 5,416 | 72 % | VBT -35.7 %, WIN -35.1 %, MRST -34.4 % (39 nets past 30 %) | 927 |

A run of klayout-pex's 2.5D engine on the slice with wire resistance and its ticer reduction (`--mode RC --reduce ticer --threads 2`) was stopped after 88 minutes of 2026-12-23 without a netlist, so the compact netlist of the slice is not built. klayout-pex gives 16 to 47 % less than Magic on every net, and the whole target took 991 s, most of it in the slice. The comparison itself was checked once against a hand figure in the same target: a Metal2 line 0.2 by 100 um over the substrate gave 7.344 fF in klayout-pex, against 7.337 fF from the kit's area capacitance (18.18 aF/um²) and fringe to the substrate (34.798 aF/um) in Magic's extraction rules. The line alone therefore agrees, and where Magic's larger figures on the cells come from was not examined.

## 2 Accuracy against the 1 ps reference

Every bench must keep its figures within 2 % of a 1 ps reference run. The figure checked here is tdis_ml0, the time from the 50 % point of the rising search line of column 0 to the 50 % fall of ML on word 0, a one-bit miss. The deviations of the word runs from words01-ref1p are given below.

| Run               | Settings  | tdis_ml0 (ps) | Deviation from ref1p |
| ----------------- | --------- | ------------- | -------------------- |
| words01-ref1p     | ref1p     | 170.90        | reference            |
| words01-default   | default   | 171.38        | +0.28 %              |
| words01-fast      | fast      | 172.37        | +0.86 %              |
| words01-klu       | fast+KLU  | 172.37        | +0.86 %              |

The SNM bench is a DC bench, so its reference is a sweep at a 1 mV step with reltol=1e-6 instead of a 1 ps step (cell-snm-reference). It lies 0.07 mV, or 0.02 %, from the bench setting. On the extracted cell's write transient, twrite0 (word line at 50 % to Q0 at 50 %) of the fast run lies 1.7 % below cell-write-ref1p and that of the default run 0.4 % below, and twrite1 lies within 0.4 % in every setting.

The same figure on the array is 179.02 ps in words16-default and 179.82 ps in words16-fast and words16-klu, so fast lies 0.45 % from default there. No 1 ps reference was run on the array.

KLU converged in both netlists and agreed with the sparse solver of the fast runs to every printed digit of every figure: tdis_ml0, the ML level 50 ps before the search edge (1.2329 V), the ML level of word 0 at 5 ns, and on the array the ML level of the matching word 15 at 5 ns (1.1982 V). The caution in the PDK's `.spiceinit`, that KLU does not work for every simulation, did not apply to these netlists.

### 2.1 Word bench

The word bench's settings (`.options reltol=1e-3 method=gear`, a 10 ps maximum step) were compared with ngspice's default integration at a 1 ps maximum step, on the main and the offset runs of section 1.7. The deviations of every figure from the reference are listed below.

| Figure | tt miss_c00 | tt wildcard | ss_hot miss_c00 | ss_hot wildcard |
|---|---|---|---|---|
| delay | +0.34 % | | +0.19 % | |
| trip | +0.30 % | | +0.18 % | |
| ML at the strobe | +0.95 % (of 6.3 mV) | 0.00 % | +0.57 % (of 32 mV) | 0.00 % |
| ML peak | -0.43 % | -0.15 % | -0.03 % | -0.15 % |
| sense amplifier's level | 0.00 % | 0.00 % | 0.00 % | 0.00 % |
| word supply charge | -0.06 % | -0.08 % | -0.05 % | +0.02 % |
| search lines' charge | +0.08 % | +0.50 % | -0.07 % | +0.12 % |
| control lines' charge | +0.34 % | -0.01 % | -0.02 % | -0.09 % |
| bias charge | -0.10 % | -0.12 % | +0.01 % | +0.01 % |
| precharge branch | +0.12 % | 0.00 % | +0.03 % | +0.18 % |
| comparator tail branch | -0.08 % | -0.07 % | -0.04 % | -0.01 % |
| controller offset bracket | 0.00 % | 0.00 % | 0.00 % | 0.00 % |

Every figure lies within 1 % of the reference. The one exception is the matched word's highest comparator output, a level under 1.3 mV that moves by 0.14 to 0.16 mV (11 to 16 % of itself), about 0.1 % of its 10 % limit.

### 2.2 Slice

The slice bench's settings were compared with ngspice's default integration at a 1 ps maximum step on the schematic slice, set a at tt (`python3 benches/slice/search.py --netlist schematic --corners tt --sets a --reference` of 2026-12-22). The miss delays agree to the picosecond (709 ps in both), the slowest rise lies 1.5 % off (65 against 64 ps), the lines' crossings within 2 ps, the matched words' least headroom 1 mV off (-9 against -8 mV) and the VREF kick 0.2 mV off (8.2 against 8.4 mV). The same comparison on the capacitance-only extraction (`--netlist extracted --extracted build/signoff/slice_c/netlists/tcam_slice4.spice --corners tt --sets a --reference` of 2026-12-22) took 1,148 s, 153 s per simulated ns. The misses' delays agree within 0.1 % (1619 and 1615 ps against 1619 and 1614 ps), the slowest rise within 1.5 % (67 against 66 ps), the crossings to the picosecond and the time at which every falling line is below 10 % within 1 ps. The matched words' least headroom lies 1 mV off (-60 against -59 mV) and the VREF dip agrees to 0.1 mV. The matched words' trip-latch and trip levels, which are small in this failing run, differ by 1.0 and 1.6 % of the supply (10.8 against 11.8 % and 3.7 against 5.3 %). A 1 ps reference of the slice with wire resistance was not run, for the cost given in section 1.9.

The MLp lift that the slice bench gained with the stack order was compared in the same way at ss_cold, set a, on the new cell and on the copy with the old order planted (`python3 benches/slice/search.py --corners ss_cold --sets a --reference --tag=-ref` of 2026-12-22 in each, 427 and 424 s). On the new cell the largest lift agrees within 0.1 mV (-18.3 against -18.2 mV), the least headroom within 1 mV (72 against 73 mV) and the miss delay within 1 ps (1034 against 1035 ps). With the old order the lift lies 1.7 % off (96.4 against 94.8 mV), the headroom 1 mV off (-46 against -45 mV) and the miss delay 0.3 % off (959 against 962 ps).


## 3 CI budget

CI's limit is 120 minutes, and .ci/run is held to 100 minutes on a machine that may have only 2 cores. The paragraphs below were first written against an earlier 60-minute figure of the plan. Signoff's own work must therefore stay under about 100 core-minutes, with its longest single job well under 60 minutes, and every figure in the budget keeps at least 20 % margin. This leaves 80 core-minutes (4,800 s) for all signoff runs and 48 minutes for the longest one.

At the slowest measured cost of one 5 ns array search with fast+KLU (89.66 s, words16-klu-r2), 4,800 s hold about 53 such searches. With the sparse solver the slowest fast run (106.59 s, words16-fast) allows about 45, and the slowest default run (112.45 s, words16-default) about 42. A single array transient at 17.93 s per ns (words16-klu-r2) reaches 48 minutes after about 160 ns of simulated time, and at 21.32 s per ns (words16-fast) after about 134 ns.

The 40 mismatch samples of a single corner cost about 60 core-minutes as 5 ns array searches with fast+KLU (89.66 s each, words16-klu-r2), which is three quarters of the allowance. The same 40 samples on the word cost about 4.4 core-minutes at 6.56 s per search (words01-klu).

CI also runs the word bench, the sizer and the antenna deck outside signoff (make word-check, make size-check and make antenna). On 2026-12-21 `abbmatch word --corners all --jobs 2` took 401 s of wall time and 781 s of CPU time on this machine for its 28 cases, on two ngspice processes, and its figures were equal to those of an 8-process run of the same commit.

The whole of .ci/run was run on 2026-12-22 on a clean clone of commit efb2620, the redesigned controller at the searched sizes, with ../shared beside it and an empty HOME, confined to two cores (`taskset -c 0,1`, so that make's job count was 2). It passed in 1097 s, 18 of the 100 minutes, with the stage times below. The tests passed 697 cases with 5 strict xfails, make size-check chose again from the committed log, simulated the chosen point and the runner-up again within 1 % and reproduced design/sizes.toml, design/timing.toml and design/predictions.toml, and signoff ended SIGNOFF OPEN on its spec rows alone.

| Stage | Time (s) |
|---|---|
| install-python | 21 |
| build | 3 |
| test (with the stack-order case of section 1.10 and the comparator-stop case) | 322 |
| antenna | 21 |
| model | 3 |
| size (the replay of the search) | 295 |
| word | 359 |
| signoff (seven cells and the tap-ring fault) | 73 |
| total | 1097 |

The run was repeated on 2026-12-23 on a clean clone of commit a0101fb, the balanced column drivers and the new supply grid, in the same way. It passed in 1136 s, 19 of the 100 minutes: install-python 19 s, build 5 s, test 340 s (781 passed, 5 strict xfails), antenna 21 s, model 3 s, size 267 s, word 326 s, signoff 107 s and the new supply-drop stage 48 s. The size stage reproduced the committed records, signoff ended SIGNOFF OPEN on its spec rows alone, and the supply-drop check held at all seven corners.

With klayout-pex added, the run was repeated on a clean clone of commit d4f0493 in the same way. It passed in 2548 s, 42 of the 100 minutes: install-python 48 s (both environments), build 7 s, test 386 s, antenna 24 s, model 2 s, size 360 s, word 418 s, signoff 112 s, supply-drop 63 s and pex-compare 1128 s, of which the slice's extraction took most. The machine carried a klayout-pex run of the slice with wire resistance on a third core at the time.

The size stage took 543 s in the run of commit 989d2d4, with the ten-point refinement, and the replay takes 295 s. An earlier run of that commit, with the word before the redesign, passed in 1270 s.

An earlier clean-clone run of commit 4796793 (three cells) took 1688 s on the same two cores, with the sizer at 813 s and the word bench at 616 s. The machine carried less other work during the later run, and the difference was not examined further.

The estimate of "abbmatch-sizer architecture", section 12, of about 100 s per 5 ns with default settings and 75 s with fast settings, for 4,200 PSP devices, was compared with these runs. The default array runs (4,304 devices) took 108 to 112 s, 8 to 12 % above that estimate. The fast runs took 104 to 107 s and do not reach 75 s, because fast changes only the integration method here. Only fast+KLU comes near it, at 87 to 90 s, which is 16 to 20 % above 75 s.

## 4 Runs done and not done

The fourteen runs of sections 1.3 and 1.4 were done, all on the throwaway schematic netlists at the tt corner, 1.2 V and 27 C, and the six runs of section 1.5 on the extracted cell at tt. The word bench's runs of sections 1.7 and 2.1 were done on the design's schematic word at tt and ss_hot. None of them failed. The following were not done:

- A 1 ps reference run of the 16 x 16 array.
- Array runs at any other corner, supply or temperature, and mismatch runs.
- Runs on a machine with 2 cores. The figures above come from this 8-core machine with other work on it, and the CI run of section 3 was confined to two of its cores.
- A run of the slice extracted with wire resistance at a corner other than tt, and a 1 ps reference of any extracted slice on the present design.
- Runs of the design netlist, which contains the design's sense and latch stage and, after extraction, parasitics, and can cost more than these.
