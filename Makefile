# ------------------------------------------------------------------------------
# Makefile     builds and tests the gadvin TDC
# ------------------------------------------------------------------------------

CELLS   := edge_buffer segment_start segment_stop arbiter reset_driver
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN     := build/signoff/gadvin.sim.conversions/spec/conversions/typ

.PHONY: all cells layout test check signoff conversion crossings clean

all: cells layout

# ==============================================================================
# Netlists
# ==============================================================================

cells: $(CELLS:%=build/cells/%.spice) build/spice/line40_section.spice

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $* build/cells

build/spice/line40_section.spice: cells/line40_section.sch cells/line40_section.sym \
		$(CELLS:%=cells/%.sym) scripts/netlist_cell.sh
	scripts/netlist_cell.sh line40_section build/spice own

# ==============================================================================
# Layout
# ==============================================================================

layout: build/layout/line40_section.gds

# Magic ends at the end of its input, so a script that stops early leaves no GDS.
build/layout/line40_section.gds: layout/line40_section.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    ../../layout/line40_section.tcl < /dev/null > magic.log 2>&1
	test -s $@ || { tail -n 20 build/layout/magic.log; exit 1; }

# ==============================================================================
# Own tests
# ==============================================================================

test: cells
	python3 -m pytest -q -p no:cacheprovider tests/measure
	tests/encoding/run.sh

# ==============================================================================
# Sign-off
# ==============================================================================

signoff: cells layout
	@for config in $(CONFIGS); do \
	    signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log \
	        | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

check: test signoff

# one typical conversion run, with its codes
conversion: cells layout
	signoff sim signoff/gadvin.toml conversions --corner typ --samples 0
	python3 -m measure.conversions $(RUN)/waves.raw

# block benches at the crossing corners, outside CI
crossings: cells layout
	scripts/crossings.sh

clean:
	rm -rf build
