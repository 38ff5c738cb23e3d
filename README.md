# abbmatch-sizer

abbmatch-sizer sizes, draws and signs off a 16-word by 16-bit NOR ternary CAM on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos, 1.2 V) with the early-predict match-line scheme, beside a plain NOR baseline sized by the same tool. The netlists come from Jinja2 templates and the layouts from klayout.db generators, and both read one sizes record (design/sizes.toml).

## 1 Set-up

The main job builds every netlist and layout from source and runs the sign-off:

    make signoff

The tests (which .ci/run calls) run with:

    make test

Both make their own Python environment in build/venv on first use, so nothing needs installing beforehand beyond the tools in section 2.

## 2 Tools the project needs

The tools below must be on PATH, with the IHP SG13G2 kit under $PDK_ROOT.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, the benches over corners and mismatch, the planted faults and the lock |
| ngspice (45 or newer) | every bench |
| KLayout (0.30 or newer) | the kit's DRC deck, run by signoff |
| Magic and Netgen | extraction and LVS, run by signoff |
| Python 3.11 | the package abbmatch |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which is printed by CI.

## 3 Layout of the repository

The folders below hold the sources.

| Path | Contents |
|---|---|
| abbmatch/ | the Python package (layout, netlist, measure, and later model, sizer, views, study) |
| benches/ | ngspice decks named as the benches of the specification |
| design/ | sizes.toml, read by the netlists and the layouts |
| signoff/ | tcam.toml, the locked tcam.limits.toml and the pending list |
| tests/ | pytest, with cases/ for inputs written here, fixtures/ for files taken from elsewhere and faults/ for planted-fault patches |
| docs/ | start sizes, budget and the review table |
