CELLS = slat_inv_x1 slat_tap slat_tie

VENV = .venv
PYTHON = $(VENV)/bin/python
SYSTEM_PYTHON ?= python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

SIGNOFF = signoff
CONFIG = signoff/slat.toml

GENERATOR = $(VENV)/stamp $(wildcard tech/*.yaml) $(wildcard slat/*.py) $(wildcard templates/*.j2)

GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
RECORDS = $(CELLS:%=build/leaves/%.csv)
SITE_LEF = build/lef/slat_site.lef

ADDERS = slat_fa_mirror_x1 slat_fa_gdi_x1

.PHONY: all adders views test clean
.DELETE_ON_ERROR:

all: $(GDS) $(LEF) $(SITE_LEF) $(RECORDS)

# PYTHON ENVIRONMENT
# Made on first use and again whenever requirements.txt changes. --clear drops packages that an
# older requirements.txt installed.
$(VENV)/stamp: requirements.txt
	$(SYSTEM_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "$(SYSTEM_PYTHON) is not a Python 3.11 or newer" >&2; exit 1; }
	$(SYSTEM_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# LEAVES
# One generator call writes all three views of a cell, so they are one grouped pattern rule.
build/gds/%.gds build/lef/%.lef build/leaves/%.csv: cells/%.cdl $(GENERATOR) | build/gds build/lef build/leaves
	$(PYTHON) -m slat.leaf $*

$(SITE_LEF): $(GENERATOR) | build/lef
	$(PYTHON) -m slat.leaf --site

build/gds build/lef build/leaves:
	mkdir -p $@

# The generator stops undecided on both full adders (listed in signoff/pending), so they are built
# by their own target and not by all.
adders: $(ADDERS:%=build/gds/%.gds)

# COMMITTED VIEWS
views: $(LEF) $(SITE_LEF) $(RECORDS)
	mkdir -p lef reports/leaves
	cp $(LEF) $(SITE_LEF) lef/
	cp $(RECORDS) reports/leaves/

# TESTS
# Every step runs even after a failure, so one CI log shows them all. Any non-zero
# exit fails, including pytest's 5 for no tests collected.
test: all
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	echo "signoff/pending:"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no file)"; fi; \
	exit $$status

clean:
	rm -rf build
