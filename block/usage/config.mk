export DESIGN_NAME     = carry_save_adder
export DESIGN_NICKNAME = carry_save_adder
export PLATFORM        = ihp-sg13g2

USAGE_HOME   := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_HOME := $(abspath $(USAGE_HOME)/../..)
include $(PROJECT_HOME)/cells.mk

# set by block/usage/Makefile, which also copies the views into the run folder
VARIANT ?= footprint
VIEWS   ?= $(WORK_HOME)/views

export VERILOG_FILES = $(USAGE_HOME)/carry_save_adder.v
export SDC_FILE      = $(USAGE_HOME)/constraint.sdc

export ADDITIONAL_LEFS = $(foreach cell,$(CELLS),$(VIEWS)/lef/$(cell).lef)
export ADDITIONAL_GDS  = $(foreach cell,$(CELLS),$(VIEWS)/gds/$(cell).gds)

# the library has no fast corner, so the typical file stands in for it
export ADDITIONAL_TYP_LIBS  = $(VIEWS)/liberty/apsis_carry_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(VIEWS)/liberty/apsis_carry_slow_1p08V_125C.lib
ifneq ($(VARIANT),nofast)
export ADDITIONAL_FAST_LIBS = $(VIEWS)/liberty/apsis_carry_typ_1p20V_25C.lib
endif

ifneq ($(filter dont_touch decap,$(VARIANT)),)
export POST_SYNTH_TCL = $(USAGE_HOME)/dont_touch.tcl
endif

# every apsis cell but the one the design instantiates
ifeq ($(VARIANT),dontuse)
export DONT_USE_CELLS += $(filter-out apsis_fa28_1,$(CELLS))
endif

# the project's block fills with these two only, while the decap variant
# keeps the platform's list, which adds sg13g2_decap_4 and sg13g2_decap_8
ifneq ($(VARIANT),decap)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
endif

export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130

export OR_SEED = 1
