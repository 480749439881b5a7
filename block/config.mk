# The Makefile names the block's folder: build/block for the library, build/block-central for the central cells
BLOCK_DIR ?= build/block

export DESIGN_NAME = mt_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(BLOCK_DIR)/platform

export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/mt_block.v
export SDC_FILE = block/mt_block.sdc

# Margins of whole Metal1 pitches in y and Metal2 pitches in x put the core origin on the track grid
export CORE_UTILIZATION = 65
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 9.24 9.24 9.6 9.6

# The netlist is placed as written: no port buffers, no resizing, no timing repair
export PRE_FLOORPLAN_TCL = block/hold_netlist.tcl
export PRE_RESIZE_TCL = block/hold_netlist.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1

export OR_SEED = 1
