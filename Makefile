PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/apsis_carry.toml

include cells.mk

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CHARACTERISED := $(shell tclsh char/characterise.tcl list $(CELLS))
TYP_LIB := build/liberty/apsis_carry_typ_1p20V_25C.lib
SLOW_LIB := build/liberty/apsis_carry_slow_1p08V_125C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)

BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/results/ihp-sg13g2/apsis_adders/base
BLOCK_SOURCES := cells.mk block/apsis_adders.v block/config.mk block/constraint.sdc block/dont_touch.tcl block/io.tcl \
	block/placement.tcl block/structure.tcl
FLOW_CORES ?= $(shell env -u OMP_NUM_THREADS nproc)

.PHONY: all template cells extract liberty block ripple views test signoff noise
.DELETE_ON_ERROR:

all: cells extract liberty block ripple signoff noise

template: template/sg13g2_row.tcl

template/sg13g2_row.tcl: template/read_kit.py
	$(PYTHON_EXE) template/read_kit.py $@

cells: $(GDS)

build/gds/%.gds: layout/%.tcl layout/row.tcl layout/build.tcl template/sg13g2_row.tcl cdl/%.cdl
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl </dev/null > build/layout_$*.log 2>&1 \
		|| { tail -n 20 build/layout_$*.log; exit 1; }
	@grep "^layout $*" build/layout_$*.log

$(LEF): build/lef/%.lef: build/gds/%.gds ;

# cells drawn on the mirror core
build/gds/apsis_famir_1.gds build/gds/apsis_faeven_1.gds build/gds/apsis_faodd_1.gds: layout/mirror.tcl

$(GDS): | build

build:
	mkdir -p build

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cdl/%.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

liberty: $(TYP_LIB) $(SLOW_LIB) $(VERILOG)

# one ngspice run per cell, corner and timing group
build/char/%.res: char/characterise.tcl cells.tcl $(EXTRACTED)
	tclsh char/characterise.tcl run $*

$(TYP_LIB): $(filter build/char/tt/%,$(CHARACTERISED)) char/liberty.tcl $(LEF)
	tclsh char/liberty.tcl tt $(CELLS)

$(SLOW_LIB): $(filter build/char/ss/%,$(CHARACTERISED)) char/liberty.tcl $(LEF)
	tclsh char/liberty.tcl ss $(CELLS)

build/verilog/%.v: $(TYP_LIB) char/verilog.tcl cells.tcl
	tclsh char/verilog.tcl $*

block: $(BLOCK)/netlist.txt $(BLOCK)/timing_ss.txt $(BLOCK)/timing_tt.txt

# the flow starts from an empty folder; its own make must not see this one's flags
$(BLOCK_RESULTS)/6_final.gds: $(BLOCK_SOURCES) $(GDS) $(LEF) $(TYP_LIB) $(SLOW_LIB)
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK) \
		NUM_CORES=$(FLOW_CORES) > $(BLOCK)/flow.log 2>&1 || { tail -n 30 $(BLOCK)/flow.log; exit 1; }

$(BLOCK)/netlist.txt: $(BLOCK_RESULTS)/6_final.gds block/netlist_check.tcl block/structure.tcl
	NETLIST_SOURCE=block/apsis_adders.v NETLIST_FINAL=$(BLOCK_RESULTS)/6_final.odb \
		openroad -exit -no_init -no_splash block/netlist_check.tcl > $@.part 2>&1 \
		|| { tail -n 30 $@.part; exit 1; }
	@mv $@.part $@
	@cat $@

$(BLOCK)/timing_%.txt: $(BLOCK_RESULTS)/6_final.gds block/timing.tcl
	CORNER=$* openroad -exit -no_init -no_splash block/timing.tcl > $@.part 2>&1 \
		|| { tail -n 30 $@.part; exit 1; }
	@mv $@.part $@
	@grep -E "^(die|slack)" $@

# ripple of every structural adder in ngspice, one run per corner, adder and edge
RIPPLE_ADDERS := adder_famir adder_fa28 adder_fatg adder_fapair adder_kit
RIPPLE_RUNS = $(foreach adder,$(RIPPLE_ADDERS),$(foreach edge,forward back,build/ripple/$(1)/$(adder)_$(edge)/result.txt))

ripple: build/ripple/ripple_tt.txt build/ripple/ripple_ss.txt build/ripple/stages_tt.txt build/ripple/stages_ss.txt

.SECONDARY: $(call RIPPLE_RUNS,tt) $(call RIPPLE_RUNS,ss)

build/ripple/%/sta.txt: $(BLOCK)/netlist.txt block/ripple.tcl block/ripple_sta.tcl bench/patterns.tcl $(EXTRACTED)
	tclsh block/ripple.tcl prepare $*

# the kit cells are extracted by the first corner, so the two never write one file
build/ripple/ss/sta.txt: build/ripple/tt/sta.txt

build/ripple/tt/%/result.txt: build/ripple/tt/sta.txt
	tclsh block/ripple.tcl run tt/$*

build/ripple/ss/%/result.txt: build/ripple/ss/sta.txt
	tclsh block/ripple.tcl run ss/$*

build/ripple/ripple_%.txt: $(call RIPPLE_RUNS,%)
	tclsh block/ripple.tcl report $* > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@
	@cat $@

build/ripple/stages_%.txt: $(call RIPPLE_RUNS,%)
	tclsh block/ripple.tcl stages $* > $@.part || { cat $@.part; exit 1; }
	@mv $@.part $@

# the deck of the bench mcc_setup from the committed Liberty, beside bench/mcc_setup.sp
build/bench/mcc_setup.sp: bench/mcc_setup.tcl char/verilog.tcl char/characterise.tcl cells.tcl \
		liberty/apsis_carry_typ_1p20V_25C.lib liberty/apsis_carry_slow_1p08V_125C.lib
	tclsh bench/mcc_setup.tcl liberty $@

views: cells liberty
	cp $(LEF) lef/
	cp $(TYP_LIB) $(SLOW_LIB) liberty/
	cp $(VERILOG) verilog/

TESTS := tests/template.test tests/layout.test tests/sizing.test tests/characterise.test tests/adders.test tests/block.test \
	tests/usage.test tests/patterns.test tests/ripple.test tests/noise.test tests/elmore.test tests/manchester.test \
	tests/mcc_setup.test

# every suite runs, so that one failing suite does not hide the others
test: cells extract block ripple
	@status=0; for suite in $(TESTS); do echo "tclsh $$suite"; tclsh $$suite || status=1; done; exit $$status

signoff: cells extract liberty block build/bench/mcc_setup.sp
	signoff run $(CONFIG)

# the noise table from the signoff run's values, with the ripple checks
NOISE_RUN ?= the signoff run of $(shell git rev-parse --short HEAD 2>/dev/null) on $(shell date +%F)
noise: signoff ripple
	tclsh bench/noise_table.tcl build/signoff/apsis_carry/spec/values.csv build/ripple/ripple_tt.txt \
		build/noise/noise_study_table.rst "$(NOISE_RUN)"
