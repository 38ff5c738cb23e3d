# ----------------------------------------------------------------------
# Makefile  Builds, tests and signs off the TCAM block
# ----------------------------------------------------------------------

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
VENV    := build/venv
SIZES   := design/sizes.toml
SOURCES := $(shell find abbmatch -name '*.py' -o -name '*.j2') $(SIZES)

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists layouts signoff test antenna model-check model-fit model-report size size-check word-check release clean

all: netlists layouts

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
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

test: $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q

# signoff leaves the antenna rules out, so the kit's antenna deck runs on every signed-off layout
antenna: layouts
	$(VENV)/bin/python -m abbmatch.antenna --config signoff/tcam.toml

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

size-check: $(VENV)/.installed
	$(VENV)/bin/abbmatch size --jobs $(JOBS) --runs build/sizer/check --out build/sizer/sizes.toml \
	    --predicted build/sizer/predictions.toml --netlists build/sizer/spice
	@cmp -s $(SIZES) build/sizer/sizes.toml || { \
	    echo "size-check: abbmatch size does not reproduce $(SIZES)"; diff $(SIZES) build/sizer/sizes.toml; exit 1; }
	@echo "size-check: abbmatch size reproduces $(SIZES)"

word-check: $(VENV)/.installed
	$(VENV)/bin/abbmatch word --corners all --jobs $(JOBS)

release: all
	@if grep -qv '^\s*\(#\|$$\)' signoff/pending; then \
	    echo "release refused: signoff/pending still holds rows"; grep -v '^\s*\(#\|$$\)' signoff/pending; exit 1; fi
	signoff run signoff/tcam.toml --release

clean:
	rm -rf build/spice build/gds build/signoff build/antenna
