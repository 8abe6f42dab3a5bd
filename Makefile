PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/apsis_carry.toml

CELLS := apsis_famir_1

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all template cells extract views test signoff
.DELETE_ON_ERROR:

all: cells extract signoff

template: template/sg13g2_row.tcl

template/sg13g2_row.tcl: template/read_kit.py
	$(PYTHON_EXE) template/read_kit.py $@

cells: $(GDS)

build/gds/%.gds: layout/%.tcl layout/row.tcl layout/build.tcl template/sg13g2_row.tcl cdl/%.cdl
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl </dev/null > build/layout_$*.log 2>&1 \
		|| { tail -n 20 build/layout_$*.log; exit 1; }
	@grep "^layout $*" build/layout_$*.log

$(GDS): | build

build:
	mkdir -p build

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cdl/%.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

views: cells
	cp $(CELLS:%=build/lef/%.lef) lef/

test: cells
	tclsh tests/template.test
	tclsh tests/layout.test

signoff: cells
	signoff run $(CONFIG)
