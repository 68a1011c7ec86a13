# ------------------------------------------------------------------
# Makefile  builds layouts, netlists and runs the project benches
# ------------------------------------------------------------------

# exported because the kit's magicrc reads PDK_ROOT from the environment
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    := tclsh

PARAMS   := build/sizing/params.tcl build/sizing/params.spice
LAYOUTS  := $(patsubst layout/%.tcl,build/gds/%.gds,$(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))
LIBRARY  := $(wildcard lib/*.tcl) layout/common.tcl

CONFIGS  := primitives rcdd_dac
RINGS    := $(wildcard layout/rings/*.rings)

.PHONY: all sizing layouts rc zcd test unit rings signoff tied clean

all: layouts rc zcd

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

# Magic exits 0 when its script fails and then reads the console, so the
# old GDS is removed first, stdin is closed and the log is searched for errors.
build/gds/%.gds: layout/%.tcl $(LIBRARY) $(PARAMS)
	@mkdir -p build/gds build/mag
	@rm -f $@
	$(MAGIC) layout/$*.tcl < /dev/null > build/mag/$*.out 2>&1 || (tail -20 build/mag/$*.out; rm -f $@; exit 1)
	@if grep -n -i -w error build/mag/$*.out; then \
	    echo "layout $*: Magic reported an error, see build/mag/$*.out"; rm -f $@; exit 1; fi
	@test -s $@ || (echo "layout $* wrote no GDS"; tail -20 build/mag/$*.out; exit 1)

# ------------------------------------------------------------------
# benches at the typical corner
# ------------------------------------------------------------------

# A missed row is printed as a miss, and only a run that gave no figure fails
rc: layouts
	$(TCLSH) benches/sim_tt.tcl signoff/rcdd_dac.toml rc

zcd: layouts
	$(TCLSH) benches/sim_tt.tcl signoff/rcdd_dac.toml zcd_delay

# ------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------

test: unit rings signoff tied

unit: $(PARAMS)
	$(TCLSH) tests/all.tcl

# Every cell with a ring list is checked, and no list at all is a failure
rings: layouts
	@test -n "$(RINGS)" || (echo "rings: no ring list in layout/rings"; exit 1)
	@status=0; for list in $(RINGS); do \
	    cell=$$(basename $$list .rings); \
	    echo "rings: $$cell"; \
	    tools/guardring_check build/gds/$$cell.gds $$cell $$list || status=1; \
	done; exit $$status

signoff: layouts
	@for c in $(CONFIGS); do signoff run signoff/$$c.toml || exit 1; done

# Magic counts the junction of a tied dummy twice, so the rc row is also
# held on a corrected copy of the netlist of the last sign-off run
tied:
	$(TCLSH) benches/rc_tied.tcl

clean:
	rm -rf build
