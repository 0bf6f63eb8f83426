# -----------------------------------------------------------------------------
# Makefile   views, sign-off and tests of the retention slice library
# -----------------------------------------------------------------------------

SLICES   := ir_dffp_c2mos_1
COLUMNS  := ir_col4_c2mos
ARRAYS   := ir_col4x2_c2mos
CELLS    := $(SLICES) $(COLUMNS) $(ARRAYS)

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG   := signoff/retention.toml

.PHONY: all views mag lef gds update-mag update-views probe signoff test clean

all: views signoff

views: mag lef gds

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

# -----------------------------------------------------------------------------
# Benches and studies
# -----------------------------------------------------------------------------

probe:
	tclsh benches/leakage_probe.tcl

# -----------------------------------------------------------------------------
# Sign-off and tests
# -----------------------------------------------------------------------------

signoff: views
	signoff run $(CONFIG)

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
