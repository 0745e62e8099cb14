CELLS = slat_inv_x1 slat_tap slat_tie slat_fa_mirror_x1 slat_mux2_gdi_x1 slat_fill1 slat_fill2

# Cells built from the placement files that make widths writes, because their width loops do not fit the build.
# A listed cell that is not in CELLS has no file yet: its widths are still open.
PLACED = slat_fa_mirror_x1 slat_fa_gdi_x1

VENV = .venv
PYTHON = $(VENV)/bin/python
SYSTEM_PYTHON ?= python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

SIGNOFF = signoff
CONFIG = signoff/slat.toml

# The modules that draw no cell, so editing them rebuilds no leaf.
VIEW_MODULES = slat/platform.py slat/pin_access.py slat/antenna.py slat/block.py slat/bench.py slat/waveform.py \
	slat/characterise.py slat/liberty.py slat/verilog.py slat/datasheet.py
# The router keeps in-cell Metal2 clear of the Via2 that OpenROAD lands on a pin pad, as the platform's
# technology LEF draws it.
TECH_LEF = $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
GENERATOR = $(VENV)/stamp $(wildcard tech/*.yaml) $(filter-out $(VIEW_MODULES),$(wildcard slat/*.py)) $(wildcard templates/*.j2) \
	$(TECH_LEF)

GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
RECORDS = $(CELLS:%=build/leaves/%.csv)
SITE_LEF = build/lef/slat_site.lef

CORNERS = typ_1p20V_25C slow_1p08V_125C
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
DIGESTS = $(CELLS:%=build/extracted/%.digest)
LIBS = $(CORNERS:%=build/lib/slat_%.lib)
VERILOG = $(CELLS:%=build/verilog/%.v)
DATASHEETS = $(CELLS:%=build/datasheets/%.md)
CHARACTERISER = slat/characterise.py slat/liberty.py signoff/slat.limits.toml \
	$(wildcard templates/characterise/*.j2 templates/liberty/*.j2)

# The datasheets name the last commit that changed the characterisation's inputs, and any uncommitted change to
# them in the repository (the technology LEF lies outside it). HEAD's reflog grows with each commit and checkout, so
# a commit alone makes them again.
RUN_INPUTS = $(CELLS:%=cells/%.cdl) $(wildcard $(CELLS:%=cells/%.place.yaml) $(CELLS:%=reports/widths/%.csv)) \
	$(filter-out $(VENV)/stamp $(TECH_LEF),$(GENERATOR)) $(CHARACTERISER)
HEAD_LOG = $(wildcard $(shell git rev-parse --git-path logs/HEAD 2>/dev/null))

PLATFORM = build/platform
GDI_CASE = build/cases/gdi_order17

.PHONY: all leaves widths models views benches platform pin-access block routed-built test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: leaves platform models block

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
# Never in CI: each writes cells/NAME.place.yaml and reports/widths/NAME.csv, and resumes from that record while
# its digest holds. The GDI adder starts at 15 sites, because every placement at 14 sites is one at 15 and a
# placement unroutable at 15 is unroutable at 14, so refuting 15 refutes 14 as well.
widths: $(VENV)/stamp
	$(PYTHON) -m slat.widths $(PLACED) --start slat_fa_gdi_x1=15

# The GDI adder in the forced order of tests/cases/leaf/gdi_order17.yaml, which routes at 17 sites. It
# stands in for the adder in the pin-access run until the width loop lays the adder out.
$(GDI_CASE)/gds/slat_fa_gdi_x1.gds $(GDI_CASE)/lef/slat_fa_gdi_x1.lef $(GDI_CASE)/leaves/slat_fa_gdi_x1.csv &: \
		tests/cases/leaf/gdi_order17.yaml tests/cases/leaf/slat_fa_gdi_x1.cdl $(GENERATOR)
	$(PYTHON) -m slat.leaf --case tests/cases/leaf/gdi_order17.yaml --out $(GDI_CASE)

# EXTRACTION
# signoff extract writes a netlist again whenever its layout is newer. The digest moves only with the
# netlist's content, so a rebuilt leaf that extracts the same is not characterised again.
build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	$(SIGNOFF) extract $(CONFIG) $*

build/extracted/%.digest: build/extracted/%.spice
	sha256sum $< | cut -d' ' -f1 > $@.new
	if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

# LIBERTY, VERILOG AND DATASHEETS
# The characteriser keeps each cell's results under build/characterise/ with a digest of its netlists and
# its own code, and simulates again only the cells whose digest moved.
models: $(EXTRACTED) $(LIBS) $(VERILOG) $(DATASHEETS)

$(LIBS) &: $(DIGESTS) $(LEF) $(CHARACTERISER) $(VENV)/stamp
	$(PYTHON) -m slat.characterise $(CORNERS) --cells $(CELLS)

$(VERILOG) &: build/lib/slat_typ_1p20V_25C.lib slat/verilog.py templates/verilog/cell.v.j2
	$(PYTHON) -m slat.verilog $(CELLS)

# Each page is written with the delay plots of its arcs beside it, build/datasheets/NAME_INPUT_OUTPUT_load.svg
# and _slew.svg.
$(DATASHEETS) &: $(LIBS) $(LEF) $(DIGESTS) $(RUN_INPUTS) $(HEAD_LOG) slat/datasheet.py \
		$(wildcard templates/datasheet/*.j2 benches/*_transitions.sp) Makefile $(VENV)/stamp
	$(PYTHON) -m slat.datasheet $(CELLS) --inputs $(RUN_INPUTS)

# BLOCK PLATFORM
# A copy of the kit's ORFS platform with our site, cells, tracks, followpins and taps.
platform: $(PLATFORM)/config.mk

$(PLATFORM)/config.mk: $(SITE_LEF) $(LEF) $(GDS) $(LIBS) slat/platform.py $(wildcard templates/platform/*.j2)
	$(PYTHON) -m slat.platform --out $(PLATFORM) --gds $(GDS) --lib $(LIBS) -- $(SITE_LEF) $(LEF)

# PIN ACCESS
# Every built row cell in four orientations, each signal pin routed to an IO pin by OpenROAD.
pin-access: build/pin_access/summary.txt
	@cat $<

build/pin_access/summary.txt: $(PLATFORM)/config.mk $(GDI_CASE)/lef/slat_fa_gdi_x1.lef block/pin_access.tcl \
		slat/pin_access.py
	$(PYTHON) -m slat.pin_access --platform $(PLATFORM) --out build/pin_access $(GDI_CASE)/lef/slat_fa_gdi_x1.lef

# BLOCK
# OpenROAD-flow-scripts places and routes block/slat_block.v on the platform, and the run checks that the block
# uses every row cell, routes without a violation and passes check_antennas (doc/block.md).
block: build/block/summary.txt

build/block/summary.txt: $(PLATFORM)/config.mk block/slat_block.v block/slat_block.sdc block/config.mk \
		block/dont_touch.tcl block/antenna.tcl slat/block.py slat/antenna.py
	$(PYTHON) -m slat.block --platform $(PLATFORM) --out build/block --cells $(CELLS)

# The routed check of signoff on a copy of the configuration that lists the built cells alone, so that the
# block's DRC and LVS are judged while cells of the library are still missing.
routed-built: build/block/summary.txt
	$(PYTHON) -m slat.block --built-config $(CONFIG) --cells $(CELLS) --out build/block/slat_built.toml
	$(SIGNOFF) run build/block/slat_built.toml --only routed -v

# COMMITTED VIEWS
# The transition benches are committed too, and the tests compare them with slat.bench's output.
benches: $(VENV)/stamp
	$(PYTHON) -m slat.bench

views: $(LEF) $(SITE_LEF) $(RECORDS) $(LIBS) $(VERILOG) $(DATASHEETS)
	mkdir -p lef reports/leaves lib verilog doc/datasheets
	cp $(LEF) $(SITE_LEF) lef/
	cp $(RECORDS) reports/leaves/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	rm -f doc/datasheets/*.svg
	cp $(DATASHEETS) build/datasheets/*.svg doc/datasheets/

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
