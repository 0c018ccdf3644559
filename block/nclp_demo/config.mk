# ------------------------------------------------------------------
# config.mk    OpenROAD-flow-scripts configuration of nclp_demo
# ------------------------------------------------------------------

TOKRING_ROOT ?= $(realpath $(DESIGN_DIR)/../..)

export DESIGN_NAME     = nclp_demo
export DESIGN_NICKNAME = nclp_demo
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/nclp_demo.v
export SDC_FILE      = $(DESIGN_DIR)/nclp_demo.sdc
export PDN_TCL       = $(DESIGN_DIR)/pdn.tcl

# Leaves beside the kit's cells
NCLP_CELLS = nclp_th12_1 nclp_th22_1 nclp_th23_1 nclp_th34w2_1 nclp_th44_1

export ADDITIONAL_LEFS     = $(NCLP_CELLS:%=$(TOKRING_ROOT)/lef/%.lef)
export ADDITIONAL_TYP_LIBS = $(TOKRING_ROOT)/lib/tokring_nclp_typ_1p20V_25C.lib
export ADDITIONAL_GDS      = $(NCLP_CELLS:%=$(TOKRING_ROOT)/build/gds/%.gds)

# Floorplan
# The ring sits between core and die, so the die is 19.68 um larger on each side.
export DIE_AREA  = 0 0 200.64 201.6
export CORE_AREA = 19.68 18.9 180.96 181.44

export PLACE_DENSITY = 0.35

# Decap cells break rule M1.b, so the rows are filled with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export OR_SEED = 1
