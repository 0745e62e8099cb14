CELLS = slat_inv_x1 slat_tap slat_tie

ifneq ($(wildcard .venv/bin/python),)
PYTHON ?= .venv/bin/python
export PATH := $(CURDIR)/.venv/bin:$(PATH)
else
PYTHON ?= python3
endif

SIGNOFF = signoff
CONFIG = signoff/slat.toml

GENERATOR = $(wildcard tech/*.yaml) $(wildcard slat/*.py) $(wildcard templates/*.j2)

GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
RECORDS = $(CELLS:%=build/leaves/%.csv)
SITE_LEF = build/lef/slat_site.lef

.PHONY: all views test clean
.DELETE_ON_ERROR:

all: $(GDS) $(LEF) $(SITE_LEF) $(RECORDS)

# LEAVES
# One generator call writes all three views of a cell, so they are one grouped pattern rule.
build/gds/%.gds build/lef/%.lef build/leaves/%.csv: cells/%.cdl $(GENERATOR) | build/gds build/lef build/leaves
	$(PYTHON) -m slat.leaf $*

$(SITE_LEF): $(GENERATOR) | build/lef
	$(PYTHON) -m slat.leaf --site

build/gds build/lef build/leaves:
	mkdir -p $@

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
