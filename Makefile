# ------------------------------------------------------------------------------
# Makefile     builds and tests the gadvin TDC
# ------------------------------------------------------------------------------

CELLS   := edge_buffer segment_start segment_stop arbiter arbiter_dummy reset_driver
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN     := build/signoff/gadvin.sim.conversions/spec/conversions/typ
QUICK   := build/signoff/gadvin.sim.conversions_short/spec/conversions_short/typ
BUDGET  := build/signoff/gadvin.sim.power_budget/spec/power_budget/typ

.PHONY: all cells layout model-sim test check signoff conversion conversion-full crossings logic flow \
        jitter power-budget lines-mc receiver-lag model-instances plots clean

all: cells layout

# ==============================================================================
# Netlists
# ==============================================================================

cells: $(CELLS:%=build/cells/%.spice) build/spice/line40_section.spice \
       build/spice/gadvin_core_supplies.spice

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $* build/cells

build/spice/line40_section.spice: cells/line40_section.sch cells/line40_section.sym \
		$(CELLS:%=cells/%.sym) scripts/netlist_cell.sh
	scripts/netlist_cell.sh line40_section build/spice own

build/spice/gadvin_core_supplies.spice: spice/gadvin_core.spice scripts/split_supplies.py
	python3 scripts/split_supplies.py $< -o $@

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
# Model testbenches
# ==============================================================================

# The model bench runs these two testbenches and checks that each is newer
# than its sources; it builds nothing itself.
MODEL_SWEEP     := rtl/gadvin_encode.sv model/gadvin_model.sv model/sweep_tb.sv model/launch.svh
MODEL_HISTOGRAM := rtl/gadvin_encode.sv model/gadvin_model.sv rtl/gadvin_test.sv \
                   model/histogram_tb.sv model/launch.svh
VERILATOR       := verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -j 1 -Imodel

model-sim: build/model/sweep build/model/histogram

build/model/sweep:     $(MODEL_SWEEP)
build/model/histogram: $(MODEL_HISTOGRAM)

# each testbench's top module is its name with _tb
build/model/sweep build/model/histogram:
	mkdir -p build/model
	rm -rf $@.build
	$(VERILATOR) --top-module $(@F)_tb --Mdir $@.build -o $(@F) \
	    $(filter %.sv,$^) > $@.log 2>&1 || { tail -n 20 $@.log; exit 1; }
	mv $@.build/$(@F) $@

# ==============================================================================
# Own tests
# ==============================================================================

test: cells
	python3 -m pytest -q -p no:cacheprovider tests/measure tests/netlist tests/model
	tests/encoding/run.sh

# ==============================================================================
# Sign-off
# ==============================================================================

signoff: cells layout model-sim
	@for config in $(CONFIGS); do \
	    signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log \
	        | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

check: test signoff

# signoff sim is silent until it ends, so the run's latest "simulated" note is
# printed every 30 s. The reporter runs in the background, so that Ctrl-C
# reaches signoff and ngspice. The codes are printed even when signoff fails,
# as it does while a row such as power is missed; its status is kept.
# arguments: bench, run folder, minutes expected, measure
define simulate
bench=$(1); run=$(2); stamp=build/$(1).started; shell=$$$$; \
touch $$stamp; started=$$(date +%s); \
( \
    next=30; \
    while sleep 2 && kill -0 $$shell 2> /dev/null; do \
        elapsed=$$(( $$(date +%s) - started )); \
        [ $$elapsed -ge $$next ] || continue; \
        next=$$(( next + 30 )); \
        if [ ! $$run/run.log -nt $$stamp ]; then \
            state="extracting the section"; \
        else \
            state=$$(grep -a '^simulated ' $$run/run.log | tail -n 1); \
            state=$${state:-simulating, about $(3) minutes in all}; \
        fi; \
        printf '%6s  %s\n' $$(( elapsed / 60 )):$$(printf %02d $$(( elapsed % 60 ))) "$$state"; \
    done \
) & reporter=$$!; \
signoff sim signoff/gadvin.toml $$bench --corner typ --samples 0 > build/$$bench.sim.log 2>&1; \
status=$$?; \
kill $$reporter 2> /dev/null; \
rm -f $$stamp; \
cat build/$$bench.sim.log; \
python3 -m measure.$(4) $$run/waves.raw || exit 1; \
exit $$status
endef

# four typical conversions with their codes, in about 3 minutes
conversion:
	@echo "==== netlisting the cells"
	@$(MAKE) -s --no-print-directory cells
	@echo "==== drawing the section"
	@$(MAKE) -s --no-print-directory layout
	@echo "==== extracting the section, simulating 4 conversions at typ (about 3 minutes)"
	@$(call simulate,conversions_short,$(QUICK),3,conversions)

# a period interrupted by RST, then the 16 conversions of the function rows,
# in about 9 minutes
conversion-full:
	@echo "==== netlisting the cells"
	@$(MAKE) -s --no-print-directory cells
	@echo "==== drawing the section"
	@$(MAKE) -s --no-print-directory layout
	@echo "==== extracting the section, simulating an interrupted period and 16 conversions at typ (about 9 minutes)"
	@$(call simulate,conversions,$(RUN),9,conversions)

# block benches at the crossing corners, outside CI
crossings: cells layout
	scripts/crossings.sh

# bins, shift-out and reset of the test-mode logic, around the model
logic:
	mkdir -p build/logic
	scripts/logic.sh | tee build/logic/figures.txt
	! grep -qv ' = 0$$' build/logic/figures.txt

# stock OpenROAD flow of the test-mode logic, slack at slow and fast
flow:
	flow/run.sh

# segment jitter, estimated from .noise, at the typical corner
jitter: cells layout
	signoff sim signoff/gadvin.toml jitter --corner typ

# energy of each block a conversion at typ, outside CI
power-budget: cells layout
	@echo "==== simulating 4 conversions at typ, a supply branch for each block"
	@$(call simulate,power_budget,$(BUDGET),5,power_budget)

# receiver lag of each line's stage at the four corners and at ff, 1.08 V,
# 105 C, outside CI
receiver-lag: cells
	@for corner in typ slow cold fast; do \
	    signoff sim signoff/gadvin.toml receiver_lag --corner $$corner --samples 0 \
	        --out build/receiver_lag/$$corner || exit 1; \
	done
	signoff sim signoff/gadvin.toml receiver_lag --corner fast --at vdd=1.08 --at temp=105 \
	    --samples 0 --out build/receiver_lag/ff_hot_low

# lines bench over the 20 fixed seeds and one model bench run, which draws 20
# instances, at cold, slow and ff, 1.08 V, 105 C, outside CI; the model bench
# takes about 13 CPU minutes a point
lines-mc: cells layout model-sim
	python3 scripts/lines_mc.py --samples 20

# 200 model instances at the worst corner, recorded in the datasheet
model-instances: cells layout model-sim
	python3 scripts/model_instances.py --corner cold --instances 200

# datasheet plots; plot_results reads a finished signoff run
plots: doc/plots/line40_section.png
	python3 scripts/plot_results.py build/signoff/gadvin

doc/plots/line40_section.png: build/layout/line40_section.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

clean:
	rm -rf build
