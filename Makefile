CELLS = slat_inv_x1 slat_tap slat_tie slat_fa_mirror_x1 slat_mux2_gdi_x1

# Cells built from the placement files that make widths writes, because their width loops do not fit the build.
# A listed cell that is not in CELLS has no file yet: its widths are still open.
PLACED = slat_fa_mirror_x1 slat_fa_gdi_x1

VENV = .venv
PYTHON = $(VENV)/bin/python
SYSTEM_PYTHON ?= python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

SIGNOFF = signoff
CONFIG = signoff/slat.toml

# The platform, pin-access, bench and waveform modules draw no cell, so editing them rebuilds no leaf.
GENERATOR = $(VENV)/stamp $(wildcard tech/*.yaml) \
	$(filter-out slat/platform.py slat/pin_access.py slat/bench.py slat/waveform.py,$(wildcard slat/*.py)) \
	$(wildcard templates/*.j2)

GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
RECORDS = $(CELLS:%=build/leaves/%.csv)
SITE_LEF = build/lef/slat_site.lef

PLATFORM = build/platform
GDI_CASE = build/cases/gdi_order17

.PHONY: all leaves widths views benches platform pin-access test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: leaves platform

leaves: $(GDS) $(LEF) $(SITE_LEF) $(RECORDS)

# PYTHON ENVIRONMENT
# Made on first use and again whenever requirements.txt changes. --clear drops packages that an
# older requirements.txt installed.
$(VENV)/stamp: requirements.txt
	$(SYSTEM_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "$(SYSTEM_PYTHON) is not a Python 3.11 or newer" >&2; exit 1; }
	$(SYSTEM_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# LEAVES
# One generator call writes all three views of a cell, so they are one grouped pattern rule. A cell of PLACED
# also reads its placement file and width record.
build/gds/%.gds build/lef/%.lef build/leaves/%.csv: cells/%.cdl $(GENERATOR) \
		$$(wildcard cells/$$*.place.yaml reports/widths/$$*.csv) | build/gds build/lef build/leaves
	$(PYTHON) -m slat.leaf $* $(if $(filter $*,$(PLACED)),--placed)

$(SITE_LEF): $(GENERATOR) | build/lef
	$(PYTHON) -m slat.leaf --site

build/gds build/lef build/leaves:
	mkdir -p $@

# WIDTH RUNS
# Never in CI: each writes cells/NAME.place.yaml and reports/widths/NAME.csv, and resumes from that record. The GDI
# adder starts at 15 sites, because every placement at 14 sites is one at 15 and a placement unroutable at 15 is
# unroutable at 14, so refuting 15 refutes 14 as well.
widths: $(VENV)/stamp
	$(PYTHON) -m slat.widths $(PLACED) --start slat_fa_gdi_x1=15

# The GDI adder in the forced order of tests/cases/leaf/gdi_order17.yaml, which routes at 17 sites. It
# stands in for the adder in the pin-access run until the width loop lays the adder out.
$(GDI_CASE)/gds/slat_fa_gdi_x1.gds $(GDI_CASE)/lef/slat_fa_gdi_x1.lef $(GDI_CASE)/leaves/slat_fa_gdi_x1.csv &: \
		tests/cases/leaf/gdi_order17.yaml tests/cases/leaf/slat_fa_gdi_x1.cdl $(GENERATOR)
	$(PYTHON) -m slat.leaf --case tests/cases/leaf/gdi_order17.yaml --out $(GDI_CASE)

# BLOCK PLATFORM
# A copy of the kit's ORFS platform with our site, cells, tracks, followpins and taps.
platform: $(PLATFORM)/config.mk

$(PLATFORM)/config.mk: $(SITE_LEF) $(LEF) $(GDS) slat/platform.py $(wildcard templates/platform/*.j2)
	$(PYTHON) -m slat.platform --out $(PLATFORM) --gds $(GDS) -- $(SITE_LEF) $(LEF)

# PIN ACCESS
# Every built row cell in four orientations, each signal pin routed to an IO pin by OpenROAD.
pin-access: build/pin_access/summary.txt
	@cat $<

build/pin_access/summary.txt: $(PLATFORM)/config.mk $(GDI_CASE)/lef/slat_fa_gdi_x1.lef block/pin_access.tcl \
		slat/pin_access.py
	$(PYTHON) -m slat.pin_access --platform $(PLATFORM) --out build/pin_access $(GDI_CASE)/lef/slat_fa_gdi_x1.lef

# COMMITTED VIEWS
# The transition benches are committed too, and the tests compare them with slat.bench's output.
benches: $(VENV)/stamp
	$(PYTHON) -m slat.bench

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
