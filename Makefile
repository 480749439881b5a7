PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/mt.toml
CELLS := $(shell $(PYTHON) mt/cells.py names)
ifeq ($(CELLS),)
$(error the cell list cells/cells.toml cannot be read: run $(PYTHON) mt/cells.py names)
endif
CENTRAL := $(shell $(PYTHON) mt/cells.py names --central)
ifeq ($(CENTRAL),)
$(error the cell list marks no central cell: run $(PYTHON) mt/cells.py names --central)
endif
CENTRAL_CONFIG := signoff/central.toml
STRUCTURES_CONFIG := signoff/structures.toml
CORNERS := typ_3p30V_25C slow_3p00V_125C fast_3p60V_m40C
TYPICAL := typ_3p30V_25C
RUNS := build/runs

GDS := $(CELLS:%=build/gds/%.gds)
LEF := build/lef/meter_taps.lef build/lef/mt_site.lef $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/mt_%.lib)
VERILOG := build/verilog/meter_taps.v $(CELLS:%=build/verilog/%.v)
CDL := build/cdl/meter_taps.cdl
CHARACTERISER := $(wildcard char/*.py char/templates/*) char/tables.toml cells/cells.toml signoff/mt.toml signoff/mt.limits.toml

.PHONY: all gds lef extract lib verilog cdl views datasheets arrays array-qa array-views block block-route block-platform block-gds test pytest qa pin-access pin-access-openroad tap-qa tap-qa-central tap-qa-case signoff pending clean \
	central gds-central lef-central extract-central lib-central verilog-central block-central block-central-gds signoff-central

all: gds lef extract lib verilog cdl

# Layout
gds: $(GDS)

build/gds/%.gds: pcells/*.py cells/cells.toml
	$(PYTHON) pcells/make_gds.py $*

# Abstracts, from the layout
lef: $(LEF)

$(LEF) &: $(GDS) $(CELLS:%=cells/%.cdl) views/make_lef.py
	$(PYTHON) views/make_lef.py --out build/lef $(CELLS)

# Netlists with parasitics, the ones that every check simulates
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract $(CONFIG) $*

# Liberty for every corner, then Verilog from the typical one. A cell is simulated again only where its extracted netlist or
# the characteriser has changed since its stored result in build/char, so the central stage's results serve the library's.
CHARACTERISATION_RUNS := $(RUNS)/characterisation
lib: $(LIBERTY)

$(LIBERTY) &: $(EXTRACTED) $(CELLS:%=lef/%.lef) $(CHARACTERISER)
	$(PYTHON) char/characterise.py --reuse --jobs $(JOBS) --out build/lib --runs $(CHARACTERISATION_RUNS)/ngspice.tsv

verilog: $(VERILOG)

$(VERILOG) &: build/lib/mt_$(TYPICAL).lib views/make_verilog.py
	$(PYTHON) views/make_verilog.py --lib build/lib/mt_$(TYPICAL).lib --out build/verilog

# Every schematic in one file, as the kit ships its own
cdl: $(CDL)

$(CDL): $(CELLS:%=cells/%.cdl) cells/cells.toml views/make_cdl.py
	$(PYTHON) views/make_cdl.py --out build/cdl

# Copy freshly built views over the committed ones
views: lef lib verilog cdl
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/cdl/meter_taps.cdl cdl/

# Datasheets from the committed views, with pictures of the layouts just drawn
datasheets: gds
	$(PYTHON) views/make_datasheet.py

# Latch-up arrays: layout and schematic of each, from structures/arrays.toml
ARRAYS := build/structures
arrays:
	$(PYTHON) pcells/arrays.py --out $(ARRAYS)

# Every diffusion of every array against LU.a and LU.b, counting the injection terminals as ties
array-qa:
	$(PYTHON) qa/array_distance.py $(ARRAYS)/*.gds

# Committed schematics, and the picture of one period in doc/arrays.md
array-views: arrays
	cp $(ARRAYS)/*.cdl structures/
	$(PYTHON) views/array_picture.py $(ARRAYS)/mt_lu_xp38p4.gds --pitch 38.4 --out doc/arrays_period.png

# Routed block, through ORFS on a copy of the kit's platform
BLOCK := build/block
BLOCK_CELLS := $(CELLS)
BLOCK_LIB := lib/mt_$(TYPICAL).lib
BLOCK_RUNS := $(RUNS)/block
# Global placement's threads spin when other jobs hold the cores, so the flow runs on one (README, Routed block)
BLOCK_CORES ?= 1
PLATFORM := $(BLOCK)/platform
RESULTS := $(BLOCK)/flow/results/ihp-sg13g2/mt_block/base
LOGS := $(BLOCK)/flow/logs/ihp-sg13g2/mt_block/base
FLOW := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/config.mk \
	BLOCK_DIR=$(BLOCK) WORK_HOME=$(BLOCK)/flow NUM_CORES=$(BLOCK_CORES)

block: block-route
	$(PYTHON) block/check_rows.py $(BLOCK)/6_final.def
	$(PYTHON) block/flow_times.py $(LOGS) --runs $(BLOCK_RUNS)/orfs.tsv

# The block has no clock, so the placed design is copied in as the clock tree stage's result
block-route: $(BLOCK_CELLS:%=build/gds/%.gds) block-platform
	$(PYTHON) block/make_block.py --out $(BLOCK)/mt_block.v --cells $(BLOCK_CELLS)
	rm -rf $(BLOCK)/flow
	$(FLOW) synth
	$(FLOW) do-floorplan do-place
	cp $(RESULTS)/3_place.odb $(RESULTS)/4_cts.odb
	cp $(RESULTS)/3_place.sdc $(RESULTS)/4_cts.sdc
	$(FLOW) do-route do-finish do-gds
	cp $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds $(RESULTS)/6_final.def $(BLOCK)/

# The kit's platform without its cells, then our own files over it
block-platform:
	rm -rf $(PLATFORM)
	mkdir -p $(PLATFORM)
	rsync -a --exclude lef --exclude gds --exclude lib --exclude cdl --exclude verilog \
		--exclude 'cells_*.v' --exclude pad.tcl $(FLOW_HOME)/platforms/ihp-sg13g2/ $(PLATFORM)/
	mkdir -p $(PLATFORM)/lef $(PLATFORM)/lib
	cp $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef lef/mt_site.lef $(BLOCK_CELLS:%=lef/%.lef) $(PLATFORM)/lef/
	cp $(BLOCK_LIB) $(PLATFORM)/lib/mt_$(TYPICAL).lib
	cp block/platform/* $(PLATFORM)/

# Restream the routed block with the cells' current layouts, without routing again
block-gds: $(BLOCK_CELLS:%=build/gds/%.gds) block-platform
	$(FLOW) do-gds
	cp $(RESULTS)/6_final.gds $(BLOCK)/

# The central cells alone: layouts, views, their own Liberty in build/lib/central and their own block.
# They are extracted through their own configuration, so that nothing of the other cells is read.
gds-central lef-central extract-central lib-central verilog-central central: CONFIG := $(CENTRAL_CONFIG)

gds-central: $(CENTRAL:%=build/gds/%.gds)

lef-central: gds-central
	$(PYTHON) views/make_lef.py --out build/lef $(CENTRAL)

extract-central: $(CENTRAL:%=build/extracted/%.spice)

# Every corner of signoff/mt.toml, fast included, because the library's stage reuses these results;
# signoff/central.toml reads the two locked corners only
CENTRAL_LIBERTY := $(CORNERS:%=build/lib/central/mt_%.lib)
lib-central: $(CENTRAL_LIBERTY)

$(CENTRAL_LIBERTY) &: $(CENTRAL:%=build/extracted/%.spice) $(CENTRAL:%=lef/%.lef) $(CHARACTERISER)
	$(PYTHON) char/characterise.py --reuse --jobs $(JOBS) --out build/lib/central --runs $(RUNS)/central.characterisation/ngspice.tsv \
		--timing build/char/timing-central.csv --cells $(CENTRAL) --subset

verilog-central: lib-central
	$(PYTHON) views/make_verilog.py --lib build/lib/central/mt_$(TYPICAL).lib --out build/verilog

central: gds-central lef-central extract-central lib-central verilog-central

CENTRAL_BLOCK := BLOCK=build/block-central BLOCK_CELLS="$(CENTRAL)" BLOCK_LIB=build/lib/central/mt_$(TYPICAL).lib \
	BLOCK_RUNS=$(RUNS)/central.block

block-central:
	$(MAKE) block $(CENTRAL_BLOCK)

block-central-gds:
	$(MAKE) block-gds $(CENTRAL_BLOCK)

# An OPEN verdict exits 0, so the gate reads the verdict line and lets only SIGNOFF PASS through
signoff-central:
	$(PYTHON) tools/gate.py -- signoff run $(CENTRAL_CONFIG)

# The CI order, each stage timed: wall time, core-minutes and longest single run. The library's half
# starts only once the central half has passed, and simulates only the cells that it has not.
STAGE := $(PYTHON) tools/stage.py
test:
	$(STAGE) central.build -- $(MAKE) gds-central lef-central extract-central
	$(STAGE) central.characterisation -- $(MAKE) lib-central verilog-central
	$(STAGE) central.block -- $(MAKE) block-central tap-qa-central
	$(STAGE) central.signoff-run -- $(MAKE) signoff-central
	$(STAGE) library.build -- $(MAKE) gds lef extract cdl
	$(STAGE) library.characterisation -- $(MAKE) lib verilog CHARACTERISATION_RUNS=$(RUNS)/library.characterisation
	$(STAGE) library.block -- $(MAKE) block BLOCK_RUNS=$(RUNS)/library.block
	$(STAGE) library.pytest -- $(MAKE) pytest
	$(STAGE) library.qa -- $(MAKE) qa pin-access-openroad tap-qa
	$(STAGE) library.signoff-run -- signoff run $(CONFIG)
	$(STAGE) structures.build -- $(MAKE) arrays array-qa
	$(STAGE) structures.signoff-run -- signoff run $(STRUCTURES_CONFIG)
	$(STAGE) --summary
	@$(PYTHON) tools/verdicts.py mt-central mt structures

# A worker a core, with the readers of each long simulation on one worker (tests/conftest.py)
pytest:
	$(PYTHON) -m pytest -q -rx -n $(JOBS) --dist loadgroup tests

qa: extract pin-access
	$(PYTHON) qa/hv_only.py

# Every diffusion of the routed block against the farthest a row tapped at the block's pitch allows. tapcell.tcl
# taps each row every 38.4 um, twice its -distance.
BLOCK_TAP_PITCH := 38.4
tap-qa:
	$(PYTHON) qa/tap_distance.py $(BLOCK)/6_final.def --gds-dir build/gds --pitch $(BLOCK_TAP_PITCH)

tap-qa-central:
	$(MAKE) tap-qa BLOCK=build/block-central

# One case of tests/cases/tap_qa, drawn with our PCells and checked at the pitch that the case declares
CASE ?= at_limit
TAP_QA_CASE := tests/cases/tap_qa/$(CASE).toml
tap-qa-case:
	$(PYTHON) pcells/rows.py $(TAP_QA_CASE) --out build/tap_qa/$(CASE).gds
	$(PYTHON) qa/tap_distance.py build/tap_qa/$(CASE).gds --pitch $$($(PYTHON) pcells/rows.py $(TAP_QA_CASE) --pitch)

# On-grid Via1 access points of every signal pin in the committed LEF
pin-access:
	$(PYTHON) qa/pin_access.py

# The same points against those that OpenROAD stored in the routed block
BLOCK_ODB ?= build/block/6_final.odb
pin-access-openroad:
	@test -f $(BLOCK_ODB) || { echo "pin-access-openroad: no routed block $(BLOCK_ODB), made by make block"; exit 2; }
	mkdir -p build/pin_access
	ODB=$(BLOCK_ODB) OUT=build/pin_access/openroad.txt openroad -exit -no_init -threads 2 \
		-log build/pin_access/openroad.log qa/openroad_points.tcl > /dev/null
	$(PYTHON) qa/pin_access.py --compare build/pin_access/openroad.txt

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
