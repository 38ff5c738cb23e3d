# ----------------------------------------------------------------------
# Makefile  Builds, tests and signs off the TCAM block
# ----------------------------------------------------------------------

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
VENV    := build/venv
KPEX_VENV := build/kpex-venv
# klayout-pex needs Python 3.12: a python3.12 on PATH that is no pyenv shim, or else the one in
# pyenv's versions beside the pyenv command, because the shims need the HOME that CI leaves empty
KPEX_PYTHON ?= $(firstword $(shell command -v python3.12 2>/dev/null | grep -v /shims/) \
                 $(wildcard $(dir $(realpath $(shell command -v pyenv 2>/dev/null)))../versions/3.12*/bin/python3.12))
SIZES   := design/sizes.toml
SOURCES := $(shell find abbmatch -name '*.py' -o -name '*.j2') $(SIZES)

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists layouts signoff test pex-compare antenna model-check model-fit model-report size size-check size-search-check word-check supply-drop release clean

all: netlists layouts

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

$(KPEX_VENV)/.installed:
	@test -n "$(KPEX_PYTHON)" || { echo "kpex: no Python 3.12 found for klayout-pex; set KPEX_PYTHON"; exit 1; }
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet --upgrade pip
	$(KPEX_VENV)/bin/pip install --quiet klayout-pex==0.11.1
	touch $@

# ----------------------------------------------------------------------
# Views built from source
# ----------------------------------------------------------------------

LAYOUTS := build/gds/tcam_cell.gds build/gds/ep_periphery.gds build/gds/search_bias.gds build/gds/tcam_column.gds build/gds/tcam_load.gds build/gds/ep_dummy.gds \
           build/gds/tcam_slice4.gds

netlists: $(VENV)/.installed build/spice/tcam_cell.spice
layouts: $(VENV)/.installed $(LAYOUTS)

build/spice/tcam_cell.spice: $(SOURCES) | $(VENV)/.installed
	$(VENV)/bin/abbmatch --sizes $(SIZES) netlist --out build/spice

$(LAYOUTS) &: $(SOURCES) | $(VENV)/.installed
	$(VENV)/bin/abbmatch --sizes $(SIZES) layout --out build/gds

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

signoff: all
	signoff run signoff/tcam.toml

# the tests marked extraction read signoff's extraction, so supply-drop runs them after signoff, and
# those marked kpex need klayout-pex, so pex-compare runs them
test: $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q -m "not extraction and not kpex"

# klayout-pex on every signed-off cell against Magic's extraction in build/signoff, and its hand check
pex-compare: $(VENV)/.installed $(KPEX_VENV)/.installed layouts
	@status=0; \
	$(VENV)/bin/python -m abbmatch.measure.pex_compare || status=1; \
	$(VENV)/bin/python -m pytest -q -rA -m kpex tests/test_pex_compare.py || status=1; \
	exit $$status

# signoff leaves the antenna rules out, so the kit's antenna deck runs on every signed-off layout
antenna: layouts
	$(VENV)/bin/python -m abbmatch.antenna --config signoff/tcam.toml

# the check and its comparison with the column's transient both run, and either one failing fails the target
supply-drop: $(VENV)/.installed
	@status=0; \
	$(VENV)/bin/python -m abbmatch.measure.supply_drop || status=1; \
	$(VENV)/bin/python -m pytest -q -rA -m extraction tests/test_supply_drop.py || status=1; \
	exit $$status

# ----------------------------------------------------------------------
# Hand model
# ----------------------------------------------------------------------

model-check: $(VENV)/.installed
	$(VENV)/bin/abbmatch model check --corners tt,ss_cold

model-fit: $(VENV)/.installed
	$(VENV)/bin/abbmatch model fit

model-report: $(VENV)/.installed
	$(VENV)/bin/abbmatch model report

# ----------------------------------------------------------------------
# Sizer
# ----------------------------------------------------------------------

size: $(VENV)/.installed
	$(VENV)/bin/abbmatch size --jobs $(JOBS)

# CI chooses again from the committed log and simulates the chosen point and the runner-up again
size-check: $(VENV)/.installed
	$(VENV)/bin/abbmatch size --replay --jobs $(JOBS) --runs build/sizer/check --out build/sizer/check/sizes.toml \
	    --predicted build/sizer/check/predictions.toml --timing-out build/sizer/check/timing.toml \
	    --netlists build/sizer/check/spice
	@for name in sizes.toml predictions.toml timing.toml; do \
	    cmp -s design/$$name build/sizer/check/$$name || { \
	        echo "size-check: the replay does not reproduce design/$$name"; diff design/$$name build/sizer/check/$$name; exit 1; }; \
	done
	@echo "size-check: the choice from design/refine-log.csv reproduces design/sizes.toml, design/timing.toml and design/predictions.toml"

# the whole search again, which must give the committed log and records
size-search-check: $(VENV)/.installed
	$(VENV)/bin/abbmatch size --jobs $(JOBS) --runs build/sizer/search --out build/sizer/search/sizes.toml \
	    --predicted build/sizer/search/predictions.toml --timing-out build/sizer/search/timing.toml \
	    --log build/sizer/search/refine-log.csv --netlists build/sizer/search/spice
	@for name in sizes.toml predictions.toml timing.toml refine-log.csv; do \
	    cmp -s design/$$name build/sizer/search/$$name || { \
	        echo "size-search-check: the search does not reproduce design/$$name"; diff design/$$name build/sizer/search/$$name; exit 1; }; \
	done
	@echo "size-search-check: the search reproduces its committed log and records"

word-check: $(VENV)/.installed
	$(VENV)/bin/abbmatch word --corners all --jobs $(JOBS)

release: all size-search-check
	@if grep -qv '^\s*\(#\|$$\)' signoff/pending; then \
	    echo "release refused: signoff/pending still holds rows"; grep -v '^\s*\(#\|$$\)' signoff/pending; exit 1; fi
	signoff run signoff/tcam.toml --release

clean:
	rm -rf build/spice build/gds build/signoff build/antenna
