# Review table

## 1 Findings of the design review

Each finding of "Design review of the architecture" (R1 to R13) is listed below with the test or run that covers it. A finding whose part is not built yet is marked open, with the part that will cover it and its row in signoff/pending.

| Finding | Subject | Status | Covered by |
|---|---|---|---|
| R1 | ss_cold missing from the corners | covered for the cell | The locked table holds ss_cold, and `signoff run signoff/tcam.toml` of 2026-12-21 ran hold_snm there (486.96 mV) and listed it under the spec check's corners item. The sizer, which must take its corners from the table, is open (unbuilt:sizer). |
| R2 | threshold-type controller fails at ss_cold | started | The hand model puts the MLp ceiling of one stack at 0.448 V at ss_cold (a DC sweep gives 0.457 V), below the sensing threshold. The word periphery holds MLp near ground with a biased sink and compares it with a reference, and the word bench (`abbmatch word`, run in CI) trips on a one-bit miss at every corner, 802 ps after the search edge at ss_cold. The delay split and energy split of the sizer are open (unbuilt:sizer), and the energy misses its row (unmet:word_bench:energy_estimate). |
| R3 | delay rows timed the strobe | started | In the word periphery the trip clears the output latch inside the window and the strobe only closes it, and the word bench measures the clear from the search-line edge (1083 ps at ss_hot, the slowest corner). The fault long_pulldown with its own command check needs the array (unbuilt:tcam_array, unbuilt:fault:long_pulldown). |
| R4 | planted layout faults voided their runs | covered for the cell | Every net that a bench probes or sets in tcam_cell (storage nodes, bit lines, SL, SLB, ML, MLP) is a port labelled on metal in the top cell, tested by tests/test_layout.py (test_every_port_is_labelled_on_metal_in_the_top_cell). The slice, the array and the faults with their builds are open (unbuilt:tcam_slice4, unbuilt:tcam_array, unbuilt:fault:*). |
| R5 | margin judged against another amplifier | open | The second analysis against each word's own amplifier in search_mc (unbuilt:bench:search_mc). |
| R6 | mismatch only at tt, no margin at corners | open | The rows are in the lock. The search_mc bench will run them (unbuilt:bench:search_mc). |
| R7 | slice's search lines lighter than the array's | open | The 12 load rows of tcam_slice4 (unbuilt:tcam_slice4). |
| R8 | open items under a foreign key | covered | signoff/pending lists each open spec row as tcam:spec:ROW, and the rest under unbuilt:, and signoff ends SIGNOFF OPEN on it. `make release` refuses while the list holds a row. |
| R9 | CI budget twice the limit | started | The costs of the extracted cell, a schematic word and a 16 x 16 schematic search are measured in the budget document. The costs of the slice and the array after extraction are open (unbuilt:tcam_slice4, unbuilt:tcam_array). |
| R10 | 32-cycle co-simulation is one serial job | open | The co-simulation (unbuilt:cosim). |
| R11 | Liberty rebuild and models check had no budget | open | The Liberty views (unbuilt:view:liberty). |
| R12 | wake row measured the bench's timing | open | design/timing.toml, read by the RTL and the bench generator (unbuilt:rtl, unbuilt:bench:search). |
| R13 | tap-ring fault could pass | open | The sense amplifiers' own well and the fault missing_tap_ring (unbuilt:word_periphery, unbuilt:fault:missing_tap_ring). |

## 2 Cases of the second review

The five cases below were found by a second reading of "abbmatch-sizer architecture". None could be shown by a simulation yet, because each concerns a part that is not built. Each holds for the architecture as written, so its rule is given here for the part that will carry it, and the case stands in signoff/pending until its run exists.

| Case | Subject | Rule for the part | Pending row |
|---|---|---|---|
| 1 | The margin rows measure an amplifier that does not decide a miss | In the early-predict word the controller decides a miss, so search_mc also finds, per word and sample, the offset at the controller's input that flips the latched result, for misses and for matches. An own row holds the smaller of this offset and the ML margin to 100 mV. | unbuilt:case:controller_margin |
| 2 | The first search after wake holds no match | The search bench adds a run at every corner whose first search after wake holds a full match and a wildcard match, counted in search.errors, and prints wake_ns only when those outputs are correct. | unbuilt:case:wake_first_match |
| 3 | With held search lines the previous key can clear a word that matches the new key | Precharge and the latch clear stay disabled until the old search lines have fallen, or the search lines return low between searches. The pattern bench adds a match straight after its complement key at every corner. | unbuilt:case:held_key_complement |
| 4 | A word can't be empty or deleted | The always-on control holds one valid bit per word, cleared at reset and by a delete and set by a write, and gates MATCH with it before the priority encoder and the hit flag. | unbuilt:case:valid_bit |
| 5 | Word lines lose their drivers in sleep | The word-line drivers stay on VDD, with their inputs held inactive through sleep and wake. A sleep run enters sleep, holds it, wakes, and compares every storage node with its value before sleep. | unbuilt:case:sleep_retention |
