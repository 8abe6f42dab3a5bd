export DESIGN_NAME     = apsis_adders
export DESIGN_NICKNAME = apsis_adders
export PLATFORM        = ihp-sg13g2

PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))..)
include $(PROJECT_HOME)/cells.mk

export VERILOG_FILES = $(PROJECT_HOME)/block/apsis_adders.v
export SDC_FILE      = $(PROJECT_HOME)/block/constraint.sdc

export ADDITIONAL_LEFS = $(foreach cell,$(CELLS),$(PROJECT_HOME)/build/lef/$(cell).lef)
export ADDITIONAL_GDS  = $(foreach cell,$(CELLS),$(PROJECT_HOME)/build/gds/$(cell).gds)

# the platform reads no ADDITIONAL_LIBS, and reads the fast list only when
# CORNERS names fast; the library has no fast corner, so the typical apsis
# Liberty stands in for it
export ADDITIONAL_TYP_LIBS  = $(PROJECT_HOME)/build/liberty/apsis_carry_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_HOME)/build/liberty/apsis_carry_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PROJECT_HOME)/build/liberty/apsis_carry_typ_1p20V_25C.lib

# synthesis, timing and repair at the slow corner
export LIB_FILES = $(SLOW_LIB_FILES)

# adder_synth is what Yosys and ABC make of A + B + CI from kit cells alone
export DONT_USE_CELLS += $(CELLS)

# pins in bit order on opposite edges
export IO_CONSTRAINTS = $(PROJECT_HOME)/block/io.tcl

# structural adders keep their cells and nets from synthesis on, and are
# placed as columns at the floorplan
export POST_SYNTH_TCL = $(PROJECT_HOME)/block/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(PROJECT_HOME)/block/placement.tcl

export DIE_AREA  = 0 0 190 190
export CORE_AREA = 20 20 170 170
export PLACE_DENSITY = 0.60

# fill cells only, as since the first routed block; the decap cells were
# left out for rule M1.b, which no later run has shown (doc/orfs.rst)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
