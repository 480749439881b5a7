export PROCESS = ihp-sg13g2

# Technology and library
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/mt_site.lef
export ADDITIONAL_LEFS += $(sort $(filter-out $(SC_LEF),$(wildcard $(PLATFORM_DIR)/lef/mt_*.lef)))
export LIB_FILES = $(PLATFORM_DIR)/lib/mt_typ_3p30V_25C.lib

# The layouts are the ones just drawn, so that a changed cell reaches the block's GDS. Only the cells whose
# LEF is in the platform are taken, so that the central block holds no other cell.
export GDS_FILES = $(patsubst $(PLATFORM_DIR)/lef/%.lef,build/gds/%.gds,$(ADDITIONAL_LEFS))

export FILL_CELLS = mt_fill_1
export DONT_USE_CELLS = mt_tap mt_fill_1

# The written netlist places its own tie cells, so the flow adds none
export SKIP_REPAIR_TIE_FANOUT = 1

# Floorplan
export PLACE_SITE = mt_site
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

# Place
export PLACE_DENSITY ?= 0.70

# Route
export MIN_ROUTING_LAYER = Metal1
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl

# Final
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# IR drop
export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
