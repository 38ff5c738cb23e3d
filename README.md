# abbmatch-sizer

abbmatch-sizer sizes, draws and signs off a 16-word by 16-bit NOR ternary CAM on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos, 1.2 V) with the early-predict match-line scheme, beside a plain NOR baseline sized by the same tool. The netlists come from Jinja2 templates and the layouts from klayout.db generators, and both read one sizes record (design/sizes.toml).

## 1 Set-up

The main job builds every netlist and layout from source and runs the sign-off:

    make signoff

The tests (which .ci/run calls) run with:

    make test

Both make their own Python environment in build/venv on first use, so nothing needs installing beforehand beyond the tools in section 2. The other targets are listed below.

| Target | Runs |
|---|---|
| make model-check | the hand model's spot check at tt and ss_cold against new characterisation runs |
| make model-fit | the characterisation runs and the fit, which rewrite design/model.toml |
| make model-report | the independent simulations, which rewrite docs/model.md |
| make word-check | the schematic word bench at every corner of the specification table (`abbmatch word --corners all`) |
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

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which is printed by CI. The same list holds the project's own open items (unbuilt: and unmet: rows), and `abbmatch word` passes a missed figure of its own only while its unmet: row stands there.

## 3 Layout of the repository

The folders below hold the sources.

| Path | Contents |
|---|---|
| abbmatch/layout/ | the technology table read from the kit, the own device primitives and the cell generator |
| abbmatch/netlist/ | the Jinja2 templates of the cell, the word, its periphery and the bias block |
| abbmatch/model/ | the hand model: characterisation, fit, composite quantities and their independent check |
| abbmatch/sizer/ | the word bench (`abbmatch word`); the sizer itself is not written yet |
| abbmatch/measure/ | the SNM measurement that the snm bench runs |
| benches/ | ngspice decks named as the benches of the specification, and budget/ with the cost and reference runs |
| design/ | sizes.toml (device sizes and the array's words and bits), timing.toml (search and wake timing) and model.toml (the fit, generated) |
| signoff/ | tcam.toml, the locked tcam.limits.toml and the pending list |
| tests/ | pytest, with cases/ for inputs written here |
| docs/ | start sizes, hand model (generated), controller study, budget and the review table |
