# Build and check the vibrix front end

VENV ?= .venv
PYTHON := $(VENV)/bin/python
SPEC ?=
SPEC_FLAG := $(if $(SPEC),--spec $(SPEC),)
CELLS := cdac_array mim_array_small guard_ring_sub guard_ring_nwell res_string_ref \
	mos_pair_nfet mos_pair_pfet mos_mirror_nfet mos_mirror_pfet reference_buffer abutment_mosaic
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all install sizing gds netlists check test check-rules signoff clean

all: sizing gds netlists

# Install the package and its imports into a local venv
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# Size the array before anything is drawn
sizing: install
	$(PYTHON) -m vibrix.sizing.report $(SPEC_FLAG) --out build/sizing/sizing_report.rst

gds: install sizing
	$(PYTHON) -m vibrix.layout.cells $(SPEC_FLAG) --out build/gds

netlists: install
	$(PYTHON) -m vibrix.netlists $(SPEC_FLAG) --out build/netlists

check: test check-rules signoff

test: install
	$(PYTHON) -m pytest -q tests

check-rules: gds
	$(PYTHON) -m vibrix.rules $(GDS)

signoff: gds netlists
	signoff run signoff/frontend.toml

clean:
	rm -rf build
