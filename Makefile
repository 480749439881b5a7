PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/mt.toml
CELLS := $(shell $(PYTHON) mt/cells.py names)
ifeq ($(CELLS),)
$(error the cell list cells/cells.toml cannot be read: run $(PYTHON) mt/cells.py names)
endif
TYPICAL := typ_3p30V_25C
RUNS := build/runs

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all gds lef extract lib verilog views datasheets block block-platform block-gds test pytest qa pin-access pin-access-openroad signoff pending clean

all: gds lef extract lib verilog

# Layout
gds: $(GDS)

build/gds/%.gds: pcells/*.py cells/cells.toml
	$(PYTHON) pcells/make_gds.py $*

# Abstracts, from the layout
lef: gds
	$(PYTHON) views/make_lef.py --out build/lef $(CELLS)

# Netlists with parasitics, the ones that every check simulates
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract $(CONFIG) $*

# Liberty for every corner, then Verilog from the typical one
lib: extract lef
	$(PYTHON) char/characterise.py --jobs $(JOBS) --out build/lib --runs $(RUNS)/characterisation/ngspice.tsv --cells $(CELLS)

verilog: lib
	$(PYTHON) views/make_verilog.py --lib build/lib/mt_$(TYPICAL).lib --out build/verilog

# Copy freshly built views over the committed ones
views: lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Datasheets from the committed views, with pictures of the layouts just drawn
datasheets: gds
	$(PYTHON) views/make_datasheet.py

# Routed block, through ORFS on a copy of the kit's platform
BLOCK := build/block
BLOCK_CORES ?= $(JOBS)
PLATFORM := $(BLOCK)/platform
RESULTS := $(BLOCK)/flow/results/ihp-sg13g2/mt_block/base
LOGS := $(BLOCK)/flow/logs/ihp-sg13g2/mt_block/base
FLOW := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/config.mk \
	WORK_HOME=$(BLOCK)/flow NUM_CORES=$(BLOCK_CORES)

# The block has no clock, so the placed design is copied in as the clock tree stage's result
block: gds block-platform
	$(PYTHON) block/make_block.py --out $(BLOCK)/mt_block.v
	rm -rf $(BLOCK)/flow
	$(FLOW) synth
	$(FLOW) do-floorplan do-place
	cp $(RESULTS)/3_place.odb $(RESULTS)/4_cts.odb
	cp $(RESULTS)/3_place.sdc $(RESULTS)/4_cts.sdc
	$(FLOW) do-route do-finish do-gds
	$(PYTHON) block/check_rows.py $(RESULTS)/6_final.def
	$(PYTHON) block/flow_times.py $(LOGS) --runs $(RUNS)/block/orfs.tsv
	cp $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds $(BLOCK)/

# The kit's platform without its cells, then our own files over it
block-platform:
	rm -rf $(PLATFORM)
	mkdir -p $(PLATFORM)
	rsync -a --exclude lef --exclude gds --exclude lib --exclude cdl --exclude verilog \
		--exclude 'cells_*.v' --exclude pad.tcl $(FLOW_HOME)/platforms/ihp-sg13g2/ $(PLATFORM)/
	mkdir -p $(PLATFORM)/lef $(PLATFORM)/lib
	cp $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef lef/*.lef $(PLATFORM)/lef/
	cp lib/mt_$(TYPICAL).lib $(PLATFORM)/lib/
	cp block/platform/* $(PLATFORM)/

# Restream the routed block with the cells' current layouts, without routing again
block-gds: gds block-platform
	$(FLOW) do-gds
	cp $(RESULTS)/6_final.gds $(BLOCK)/

# The CI order, each stage timed: wall time, core-minutes and longest single run
STAGE := $(PYTHON) tools/stage.py
test:
	$(STAGE) build -- $(MAKE) gds lef extract
	$(STAGE) characterisation -- $(MAKE) lib verilog
	$(STAGE) block -- $(MAKE) block
	$(STAGE) pytest -- $(MAKE) pytest
	$(STAGE) qa -- $(MAKE) qa pin-access-openroad
	$(STAGE) signoff-run -- signoff run $(CONFIG)
	$(STAGE) --summary

pytest:
	$(PYTHON) -m pytest -q -rx tests

qa: extract pin-access
	$(PYTHON) qa/hv_only.py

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
