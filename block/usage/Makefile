# One run of the probe per call, for example
#   make -C block/usage VARIANT=footprint WORK_HOME=/tmp/usage/footprint
# VARIANT is one of nofootprint, footprint, dont_touch, dontuse, decap and
# nofast, as the manual's section Using the cells in OpenROAD-flow-scripts
# describes them.
# The run's folder is emptied first. FLOW_TARGET stops the flow at a stage
# (floorplan), and CORNERS is handed to the flow as given.

USAGE_HOME   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_HOME := $(abspath $(USAGE_HOME)/../..)
include $(PROJECT_HOME)/cells.mk

FLOW_HOME   ?= /opt/orfs/flow
PDK_ROOT    ?= /opt/pdk
PYTHON_EXE  ?= /opt/eda/bin/python3
NUM_CORES   ?= 2
FLOW_TARGET ?= all
CORNERS     ?=
VARIANT     ?= footprint
VARIANTS    := nofootprint footprint dont_touch dontuse decap nofast

ifeq ($(filter $(VARIANT),$(VARIANTS)),)
$(error VARIANT is one of $(VARIANTS))
endif
ifeq ($(WORK_HOME),)
$(error WORK_HOME names the run folder)
endif
override WORK_HOME := $(abspath $(WORK_HOME))

VIEWS    := $(WORK_HOME)/views
RESULTS  := $(WORK_HOME)/results/ihp-sg13g2/carry_save_adder/base
LOGS     := $(WORK_HOME)/logs/ihp-sg13g2/carry_save_adder/base
REPORTS  := $(WORK_HOME)/reports/ihp-sg13g2/carry_save_adder/base
LIBERTY  := apsis_carry_typ_1p20V_25C.lib apsis_carry_slow_1p08V_125C.lib
KIT_DRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

.PHONY: run views report drc abutment

# the flow's own make must not see this one's flags
run: views
	@start=$$(date +%s); \
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(USAGE_HOME)/config.mk WORK_HOME=$(WORK_HOME) \
		VARIANT=$(VARIANT) NUM_CORES=$(NUM_CORES) $(if $(CORNERS),CORNERS="$(CORNERS)") \
		$(FLOW_TARGET) > $(WORK_HOME)/flow.log 2>&1; \
	status=$$?; \
	echo "flow $(FLOW_TARGET)$(if $(CORNERS), with corners $(CORNERS)) exit $$status after $$(( $$(date +%s) - start )) s on $(NUM_CORES) cores" > $(WORK_HOME)/flow.txt; \
	$(MAKE) --no-print-directory -f $(USAGE_HOME)/Makefile report VARIANT=$(VARIANT) WORK_HOME=$(WORK_HOME); \
	exit $$status

# the views as built now, without the cell_footprint lines for nofootprint
views:
	rm -rf $(WORK_HOME)
	mkdir -p $(VIEWS)/lef $(VIEWS)/gds $(VIEWS)/liberty
	cp $(CELLS:%=$(PROJECT_HOME)/build/lef/%.lef) $(VIEWS)/lef/
	cp $(CELLS:%=$(PROJECT_HOME)/build/gds/%.gds) $(VIEWS)/gds/
ifeq ($(VARIANT),nofootprint)
	for lib in $(LIBERTY); do \
		sed '/cell_footprint/d' $(PROJECT_HOME)/build/liberty/$$lib > $(VIEWS)/liberty/$$lib; \
	done
else
	cp $(LIBERTY:%=$(PROJECT_HOME)/build/liberty/%) $(VIEWS)/liberty/
endif

report:
	@{ echo "variant $(VARIANT)"; cat $(WORK_HOME)/flow.txt; \
	RESULTS_DIR=$(RESULTS) LOG_DIR=$(LOGS) REPORTS_DIR=$(REPORTS) openroad -exit -no_init -no_splash \
		$(USAGE_HOME)/count.tcl 2>&1 | grep -E "^(cells|resize|netlist|slack)"; } > $(WORK_HOME)/report.txt
	@cat $(WORK_HOME)/report.txt

# The kit's DRC deck on the final GDS, every table but density and antenna.
# The deck exits with 1 when it finds a marker, so the count below is the
# result.
drc:
	rm -rf $(WORK_HOME)/drc
	$(PYTHON_EXE) $(KIT_DRC) --path=$(RESULTS)/6_final.gds --topcell=carry_save_adder \
		--no_density --mp=$(NUM_CORES) --run_dir=$(WORK_HOME)/drc > $(WORK_HOME)/drc.log 2>&1 || true
	$(PYTHON_EXE) $(USAGE_HOME)/drc_count.py $(WORK_HOME)/drc/6_final_carry_save_adder_full.lyrdb \
		| tee $(WORK_HOME)/drc.txt

# every apsis cell between two fill or decap cells, under the deck's Metal1 rules
abutment:
	rm -rf $(WORK_HOME)/abutment
	mkdir -p $(WORK_HOME)/abutment
	$(PYTHON_EXE) $(USAGE_HOME)/abutment.py build $(FLOW_HOME)/platforms/ihp-sg13g2/gds/sg13g2_stdcell.gds \
		$(PROJECT_HOME)/build/gds $(WORK_HOME)/abutment/abutment.gds
	$(PYTHON_EXE) $(KIT_DRC) --path=$(WORK_HOME)/abutment/abutment.gds --topcell=abutment \
		--table=metal1 --mp=$(NUM_CORES) --run_dir=$(WORK_HOME)/abutment/drc > $(WORK_HOME)/abutment/drc.log 2>&1 || true
	$(PYTHON_EXE) $(USAGE_HOME)/abutment.py count $(WORK_HOME)/abutment/drc/abutment_abutment_metal1.lyrdb \
		| tee $(WORK_HOME)/abutment.txt
