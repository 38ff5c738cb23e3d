# abbmatch-sizer

abbmatch-sizer sizes, draws and signs off a 16-word by 16-bit NOR ternary CAM on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos, 1.2 V) with the early-predict match-line scheme, beside a plain NOR baseline sized by the same tool. The netlists come from Jinja2 templates and the layouts from klayout.db generators, and both read one sizes record (design/sizes.toml).

## 1 Set-up

The main job builds every netlist and layout from source and runs the sign-off:

    make signoff

The tests (which .ci/run calls) run with:

    make test

The tests marked extraction read signoff's extraction, so they are left out there and run in make supply-drop after the sign-off, and those marked kpex need klayout-pex and run in make pex-compare.

Both make their own Python environment in build/venv on first use, so nothing needs installing beforehand beyond the tools in section 2. The other targets are listed below.

| Target | Runs |
|---|---|
| make antenna | the kit's KLayout antenna deck on every layout that signoff/tcam.toml lists, which signoff does not check (`python -m abbmatch.antenna`) |
| make model-check | the hand model's spot check at tt and ss_cold against new characterisation runs |
| make model-fit | the characterisation runs and the fit, which rewrite design/model.toml |
| make model-report | the independent simulations, which rewrite docs/model.md |
| make size | the sizer's whole search (150 evaluations of the word bench), which rewrites design/refine-log.csv, design/sizes.toml, design/predictions.toml and the two searched lines of design/timing.toml (`abbmatch size`) |
| make size-check | the choice from the committed log again and the chosen point and runner-up simulated again (`abbmatch size --replay`), failing unless the records are reproduced and the figures agree with the log within 1 % |
| make size-search-check | the whole search into build/sizer/search, failing unless it reproduces the committed log and records (part of make release) |
| make word-check | the schematic word bench at every corner of the specification table (`abbmatch word --corners all`) |
| make supply-drop | the drop on VDD and VSS at every column driver and word periphery of signoff's extraction of tcam_slice4 with wire resistance, at every corner, failing past 3 % of VDD or where a word's sink or comparator VSS differs from the bias block's by more than 10 mV (`python -m abbmatch.measure.supply_drop`), and the tests marked extraction, which compare it with a transient of the extracted column |
| make pex-compare | klayout-pex 0.11.1 (installed in build/kpex-venv on Python 3.12) on every cell of signoff/tcam.toml into build/pex/, each net's capacitance compared with signoff's Magic extraction (`python -m abbmatch.measure.pex_compare`), and the hand check of a Metal2 line |
| make release | the sign-off with the release bars, refused while signoff/pending holds a row |

## 2 Tools the project needs

The tools below must be on PATH, with the IHP SG13G2 kit under $PDK_ROOT.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, the benches over corners and mismatch, the planted faults and the lock |
| ngspice (45 or newer) | every bench |
| KLayout (0.30 or newer) | the kit's DRC deck, run by signoff and by one layout test |
| Magic and Netgen | extraction and LVS, run by signoff |
| Python 3.11 | the package abbmatch |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which is printed by CI. The same list holds the project's own open items (unbuilt: and unmet: rows), and `abbmatch word` and `abbmatch size` pass a missed figure of their own only while its unmet: row stands there.

## 3 Layout of the repository

The folders below hold the sources.

| Path | Contents |
|---|---|
| abbmatch/layout/ | the technology table read from the kit, the own device and rhigh primitives, and the generators of the cell, the load cell, the column drivers, the word periphery and its dummy front end, the bias block, the slice tcam_slice4 and its supply grid |
| abbmatch/netlist/ | the Jinja2 templates of the cell, the load cell, the column drivers, the word, its periphery, the dummy front end, the bias block and the slice |
| abbmatch/model/ | the hand model: characterisation, fit, composite quantities and their independent check |
| abbmatch/sizer/ | the sizer (`abbmatch size`: targets from the table, hand-model splits, start sizes, the Optuna search and its log) and the word bench (`abbmatch word`) |
| abbmatch/measure/ | the SNM measurement that the snm bench runs and the supply-drop check |
| abbmatch/antenna.py | the kit's antenna deck on every signed-off layout (make antenna) |
| benches/ | ngspice decks named as the benches of the specification, budget/ with the cost and reference runs, sizing/ with the studies of the sizing document (hand terms against the bench, stack width), and slice/ with the searches of tcam_slice4 through its own drivers, schematic or extracted |
| design/ | sizes.toml (device sizes and the array's words and bits), predictions.toml (the sizer's predicted figures) and refine-log.csv (every evaluation of the sizer's search), generated by the sizer, timing.toml (search and wake timing, whose MLp release and window lead the sizer's search writes) and model.toml (the fit, generated) |
| signoff/ | tcam.toml, the locked tcam.limits.toml and the pending list |
| tests/ | pytest, with cases/ for inputs written here and faults/ for the planted-fault patches |
| docs/ | start sizes, hand model (generated), controller study, sizing, the slice, budget and the review table |
