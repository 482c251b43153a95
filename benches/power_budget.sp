gadvin power_budget: energy of each block over four conversions
* ------------------------------------------------------------------------------
* power_budget.sp     supply energy of each block of the core
* ------------------------------------------------------------------------------

.include $ROOT/build/spice/line40_section.spice
.include $ROOT/spice/vdl_line.spice
.include $ROOT/spice/parity_gates.spice
.include $ROOT/spice/output_flops.spice
.include $ROOT/spice/gray_to_binary.spice
.include $ROOT/build/spice/gadvin_core_supplies.spice

* ==============================================================================
* Stimulus and core
* ==============================================================================

.include $ROOT/benches/conversions_short_stimulus.sp

* Each block draws from the macro supply through its own branch, kept at the
* top level of the deck.
vgroupa   vdd vdd_groupa 0
vgroupb   vdd vdd_groupb 0
vstartbuf vdd vdd_start 0
vstopbuf  vdd vdd_stop  0
vreset    vdd vdd_reset 0
vlogic    vdd vdd_logic 0

xdut start stop rst clk code0 code1 code2 code3 code4 valid
+ vdd_groupa vdd_groupb vdd_start vdd_stop vdd_reset vdd_logic 0
+ gadvin_core_supplies

* ==============================================================================
* Run
* ==============================================================================

.save v(vdd) v(clk) v(start) i(vmacro)
+ i(vgroupa) i(vgroupb)
+ i(vstartbuf) i(vstopbuf) i(vreset) i(vlogic)

.control
set num_threads=1

* the tolerance of conversions_short, so the macro energies compare
option reltol=1e-3

* The default solver replaces KLU here. With the branches under KLU the run
* stopped on a timestep too small at 1.7 ns, after 5 CPU minutes.
option sparse
tran 20p 52.1n

set filetype=binary
write waves.raw
.endc
.end
