# -----------------------------------------------------------------------------
# Makefile   views, sign-off and tests of the retention slice library
# -----------------------------------------------------------------------------

SLICES   := ir_dffp_c2mos_1
COLUMNS  := ir_col4_c2mos
ARRAYS   := ir_col4x2_c2mos
CELLS    := $(SLICES) $(COLUMNS) $(ARRAYS)

# characterised cells, the kit cells of the datasheet bench, and the corners
# of the locked limits file
CHARCELLS := ir_dffp_c2mos_1 ir_col4_c2mos
KITCELLS  := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__nand2_1
LIBRARY   := iron_retain
LIBS      := $(LIBRARY)__tt_027C_1v80.lib $(LIBRARY)__ss_125C_1v62.lib
TYPICAL   := lib/$(LIBRARY)__tt_027C_1v80.lib
JOBS      ?= 2

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG   := signoff/retention.toml

.PHONY: all views mag lef gds extract lib verilog update-mag update-views \
        update-lib probe datasheet column-energy constraint-points sleep-order signoff test \
        test-models clean

all: views lib signoff

views: mag lef gds verilog

# -----------------------------------------------------------------------------
# Layouts, drawn into build/mag by the scripts under magic/
# -----------------------------------------------------------------------------

mag: $(CELLS:%=build/mag/%.mag)

build/mag/%.mag: magic/%.tcl magic/shapes.tcl
	mkdir -p build/mag
	cd build/mag && $(MAGIC) ../../magic/$*.tcl </dev/null >$*.log 2>&1
	test -s $@

# columns are drawn from their slices, pairs from their columns
$(COLUMNS:%=build/mag/%.mag): magic/column.tcl $(SLICES:%=build/mag/%.mag)
$(ARRAYS:%=build/mag/%.mag): magic/column.tcl $(COLUMNS:%=build/mag/%.mag)

# -----------------------------------------------------------------------------
# Abstract and mask views, written from the fresh drawings
# -----------------------------------------------------------------------------

lef: $(CELLS:%=build/lef/%.lef)

gds: $(CELLS:%=build/gds/%.gds)

build/lef/%.lef: build/mag/%.mag magic/write_view.tcl
	mkdir -p build/lef
	cd build && VIEW=lef CELL=$* OUTDIR=lef MAGPATH=$(CURDIR)/build/mag $(MAGIC) ../magic/write_view.tcl </dev/null >lef/$*.log 2>&1
	test -s $@

build/gds/%.gds: build/mag/%.mag magic/write_view.tcl
	mkdir -p build/gds
	cd build && VIEW=gds CELL=$* OUTDIR=gds MAGPATH=$(CURDIR)/build/mag $(MAGIC) ../magic/write_view.tcl </dev/null >gds/$*.log 2>&1
	test -s $@

# -----------------------------------------------------------------------------
# Extraction, characterisation and models
# -----------------------------------------------------------------------------

extract: $(CHARCELLS:%=build/extracted/%.spice) $(KITCELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/mag/%.mag
	signoff extract $(CONFIG) $*
	test -s $@

$(KITCELLS:%=build/extracted/%.spice):
	signoff extract $(CONFIG) $(basename $(notdir $@))
	test -s $@

lib: $(LIBS:%=build/lib/%)

$(LIBS:%=build/lib/%) &: $(CHARCELLS:%=build/extracted/%.spice) char/*.tcl \
        char/templates/*.sp signoff/retention.limits.toml
	tclsh char/char.tcl -jobs $(JOBS) $(CHARCELLS)

# The specify blocks come from the committed typical Liberty, so the models
# follow the library that is signed off.
verilog: $(CHARCELLS:%=build/verilog/%.v)

build/verilog/%.v: char/models/%.v $(TYPICAL) char/specify.tcl char/liberty_reader.tcl
	mkdir -p build/verilog
	tclsh char/specify.tcl $(TYPICAL) $* $< $@

# -----------------------------------------------------------------------------
# Committed copies
# -----------------------------------------------------------------------------

# These copy fresh drawings and abstracts over the committed files. CI never
# runs them, so that signoff's rebuilt check compares the committed files
# with new builds.
update-mag: mag
	for cell in $(CELLS); do \
	  mkdir -p cells/$$cell && cp build/mag/$$cell.mag cells/$$cell/$$cell.mag || exit 1; \
	done

update-views: update-mag lef
	cp $(CELLS:%=build/lef/%.lef) lef/

# Liberty first, then the models written from it
update-lib: lib
	cp $(LIBS:%=build/lib/%) lib/
	$(MAKE) verilog
	for cell in $(CHARCELLS); do \
	  cp build/verilog/$$cell.v cells/$$cell/$$cell.v || exit 1; \
	done

# -----------------------------------------------------------------------------
# Benches and studies
# -----------------------------------------------------------------------------

probe:
	tclsh benches/leakage_probe.tcl -jobs $(JOBS)

datasheet: extract
	tclsh benches/datasheet.tcl -jobs $(JOBS)

# one column bit's data energy against the committed typical Liberty
column-energy: build/extracted/ir_col4_c2mos.spice
	tclsh benches/column_energy.tcl signoff/retention.limits.toml $(TYPICAL) build/column_energy

# setup and hold between and beyond the entries of the committed libraries
constraint-points: $(CHARCELLS:%=build/extracted/%.spice)
	tclsh benches/constraint_points.tcl -jobs $(JOBS)

# order and wake delay of the sleep tracks, on the extracted slice unless
# NETLIST names another netlist of it
sleep-order: $(if $(NETLIST),,build/extracted/ir_dffp_sleep_1.spice)
	tclsh benches/sleep_order.tcl -jobs $(JOBS) -netlist $(or $(NETLIST),build/extracted/ir_dffp_sleep_1.spice)

# -----------------------------------------------------------------------------
# Sign-off and tests
# -----------------------------------------------------------------------------

signoff: views lib block
	signoff run $(CONFIG)

test:
	tclsh tests/all.tcl

# the cell models in Icarus Verilog, which the model faults run
test-models:
	tclsh tests/all.tcl models.test

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Routed block
# -----------------------------------------------------------------------------

include block/block.mk
