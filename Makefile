# ------------------------------------------------------------------
# Makefile  builds layouts, netlists and runs the project benches
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    := tclsh

PARAMS   := build/sizing/params.tcl build/sizing/params.spice
LAYOUTS  := $(patsubst layout/%.tcl,build/gds/%.gds,$(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))
LIBRARY  := $(wildcard lib/*.tcl) layout/common.tcl

CONFIGS  := primitives rcdd_dac

.PHONY: all sizing layouts rc test unit signoff clean

all: layouts rc

# ------------------------------------------------------------------
# sizing
# ------------------------------------------------------------------

sizing: $(PARAMS)

$(PARAMS) &: sizing/sizing.tcl
	$(TCLSH) sizing/sizing.tcl --out build/sizing

# ------------------------------------------------------------------
# layouts
# ------------------------------------------------------------------

layouts: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl $(LIBRARY) $(PARAMS)
	@mkdir -p build/gds build/mag
	$(MAGIC) layout/$*.tcl > build/mag/$*.out 2>&1 || (tail -20 build/mag/$*.out; exit 1)
	@test -s $@ || (echo "layout $* wrote no GDS"; tail -20 build/mag/$*.out; exit 1)

# ------------------------------------------------------------------
# benches at the typical corner
# ------------------------------------------------------------------

rc: layouts
	signoff sim signoff/rcdd_dac.toml rc --corner tt

# ------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------

test: unit signoff

unit: $(PARAMS)
	$(TCLSH) tests/all.tcl

signoff: layouts
	@for c in $(CONFIGS); do signoff run signoff/$$c.toml || exit 1; done

clean:
	rm -rf build
