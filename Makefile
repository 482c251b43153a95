# ------------------------------------------------------------------------------
# Makefile     builds and tests the gadvin TDC
# ------------------------------------------------------------------------------

CELLS   := edge_buffer segment_start segment_stop arbiter reset_driver
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN     := build/signoff/gadvin.sim.conversions/spec/conversions/typ

.PHONY: all cells test check signoff conversion clean

all: cells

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
# Own tests
# ==============================================================================

test: cells
	python3 -m pytest -q -p no:cacheprovider tests/measure
	tests/encoding/run.sh

# ==============================================================================
# Sign-off
# ==============================================================================

signoff: cells
	@for config in $(CONFIGS); do \
	    signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log \
	        | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

check: test signoff

# one typical conversion run, with its codes
conversion: cells
	signoff sim signoff/gadvin.toml conversions --corner typ --samples 0
	python3 -m measure.conversions $(RUN)/waves.raw

clean:
	rm -rf build
