# -----------------------------------------------------------------------------
# Makefile   views, sign-off and tests of the retention slice library
# -----------------------------------------------------------------------------

SLICES   := ir_dffp_c2mos_1
COLUMNS  := ir_col4_c2mos
CELLS    := $(SLICES) $(COLUMNS)
SLICEMAG := $(foreach slice,$(SLICES),cells/$(slice)/$(slice).mag)

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
empty    :=
space    := $(empty) $(empty)
MAGPATH  := $(subst $(space),:,$(addprefix $(CURDIR)/cells/,$(CELLS)))
CONFIG   := signoff/retention.toml

# the stem appears twice in the .mag path
.SECONDEXPANSION:

.PHONY: all views lef gds mag update-views probe signoff test clean

all: views signoff

views: lef gds

# -----------------------------------------------------------------------------
# Layout views, written from the committed .mag files
# -----------------------------------------------------------------------------

lef: $(CELLS:%=build/lef/%.lef)

gds: $(CELLS:%=build/gds/%.gds)

build/lef/%.lef: cells/$$*/$$*.mag magic/write_view.tcl $(SLICEMAG)
	mkdir -p build/lef
	cd build && VIEW=lef CELL=$* OUTDIR=lef MAGPATH=$(MAGPATH) $(MAGIC) ../magic/write_view.tcl </dev/null >lef/$*.log 2>&1
	test -s $@

build/gds/%.gds: cells/$$*/$$*.mag magic/write_view.tcl $(SLICEMAG)
	mkdir -p build/gds
	cd build && VIEW=gds CELL=$* OUTDIR=gds MAGPATH=$(MAGPATH) $(MAGIC) ../magic/write_view.tcl </dev/null >gds/$*.log 2>&1
	test -s $@

# The .mag files are drawn by the scripts under magic/ and committed. This
# target draws them again, slices before columns.
mag:
	mkdir -p build/mag
	for cell in $(CELLS); do \
	  (cd build/mag && $(MAGIC) ../../magic/$$cell.tcl </dev/null >$$cell.log 2>&1) || exit 1; \
	  test -s cells/$$cell/$$cell.mag || exit 1; \
	done

# Copies fresh abstracts over the committed ones. CI never runs this, so
# that signoff's rebuilt check compares the committed files with new builds.
update-views: lef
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
