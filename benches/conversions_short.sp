gadvin conversions_short: 4 conversions at 100 MS/s, -40 to 1050 ps
* ------------------------------------------------------------------------------
* conversions_short.sp     four whole-core conversions for a quick look
* ------------------------------------------------------------------------------

.include $ROOT/build/spice/line40_section.spice
.include $ROOT/spice/vdl_line.spice
.include $ROOT/spice/parity_gates.spice
.include $ROOT/spice/output_flops.spice
.include $ROOT/spice/gray_to_binary.spice
.include $ROOT/spice/gadvin_core.spice

* ==============================================================================
* Stimulus and core
* ==============================================================================

.include $ROOT/benches/conversions_short_stimulus.sp

xdut start stop rst clk code0 code1 code2 code3 code4 valid vdd 0 gadvin_core

* ==============================================================================
* Run
* ==============================================================================

.save v(vdd) v(clk) v(rst) v(start) v(stop) v(valid)
+ v(code0) v(code1) v(code2) v(code3) v(code4) i(vmacro)

.control
set num_threads=1

* the same relative tolerance as the 16-conversion bench, which sets it to
* 1e-3 to run about three times faster
option reltol=1e-3

* signoff's spiceinit turns ngspice's progress print off, and unset does not
* bring it back. The run pauses instead 1 ns before each START, where the
* core is idle, and notes the simulated time in run.log for make conversion.
stop when time > 11n
tran 20p 52.1n
echo "simulated 11 of 52.1 ns"

delete all
stop when time > 21n
resume
echo "simulated 21 of 52.1 ns"

delete all
stop when time > 31n
resume
echo "simulated 31 of 52.1 ns"

delete all
stop when time > 41n
resume
echo "simulated 41 of 52.1 ns"

delete all
resume

set filetype=binary
write waves.raw
.endc
.end
