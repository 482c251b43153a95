gadvin threshold_conversions: four conversions beside thresholds 16 and 24
* ------------------------------------------------------------------------------
* threshold_conversions.sp     whole-core conversions beside two thresholds
* ------------------------------------------------------------------------------

* Run by the thresholds bench after its lines deck, which sets the intervals
* 1.75 ps below and above thresholds 16 and 24 of that run with .param lines
* after this deck's own. The drawn section and the leaf cells come from the
* run's netlist.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/cells/reset_driver.spice
.include $ROOT/spice/vdl_line.spice
.include $ROOT/spice/parity_gates.spice
.include $ROOT/spice/output_flops.spice
.include $ROOT/spice/gray_to_binary.spice
.include $ROOT/spice/gadvin_core.spice

* ==============================================================================
* Stimulus and core
* ==============================================================================

* intervals at the sources, set by the bench
.param interval1 = 0 interval2 = 0 interval3 = 0 interval4 = 0

* supplies, the macro's apart from the drivers and loads
vmacro vdd  0 pwl(0 0 1n {vdd})
vdrv   vdrv 0 pwl(0 0 1n {vdd})

* CLK rises at 2 ns + k * 10 ns; RST falls at 3 ns. START leaves its source
* 0.2 ns after each CLK edge from 12 ns and STOP the interval later, both held
* for 3 ns. The sources are inverted by the kit inverters on the pins.
vclksrc   clksrc   0 pulse({vdd} 0 2n 30p 30p 4.97n 10n)
vrstsrc   rstsrc   0 pwl(0 0 3n 0 3.03n {vdd})
vstartsrc startsrc 0 pulse({vdd} 0 12.2n 30p 30p 2.97n 10n)
vstopsrc  stopsrc  0 pwl(0 {vdd}
+ {12.2n + interval1} {vdd} {12.23n + interval1} 0 {15.2n + interval1} 0 {15.23n + interval1} {vdd}
+ {22.2n + interval2} {vdd} {22.23n + interval2} 0 {25.2n + interval2} 0 {25.23n + interval2} {vdd}
+ {32.2n + interval3} {vdd} {32.23n + interval3} 0 {35.2n + interval3} 0 {35.23n + interval3} {vdd}
+ {42.2n + interval4} {vdd} {42.23n + interval4} 0 {45.2n + interval4} 0 {45.23n + interval4} {vdd})

xdrvclk   clk   clksrc   vdrv 0 sg13g2_inv_2
xdrvrst   rst   rstsrc   vdrv 0 sg13g2_inv_2
xdrvstart start startsrc vdrv 0 sg13g2_inv_2
xdrvstop  stop  stopsrc  vdrv 0 sg13g2_inv_2

xdut start stop rst clk code0 code1 code2 code3 code4 valid vdd 0 gadvin_core

* output loads
xload0 load0 code0 vdrv 0 sg13g2_inv_1
xload1 load1 code1 vdrv 0 sg13g2_inv_1
xload2 load2 code2 vdrv 0 sg13g2_inv_1
xload3 load3 code3 vdrv 0 sg13g2_inv_1
xload4 load4 code4 vdrv 0 sg13g2_inv_1
xloadv loadv valid vdrv 0 sg13g2_inv_1
cload0 code0 0 10f
cload1 code1 0 10f
cload2 code2 0 10f
cload3 code3 0 10f
cload4 code4 0 10f
cloadv valid 0 10f

* ==============================================================================
* Run
* ==============================================================================

.save v(vdd) v(clk) v(rst) v(start) v(stop) v(valid)
+ v(code0) v(code1) v(code2) v(code3) v(code4)

.control
set num_threads=1

tran 20p 52.1n
set filetype=binary
write waves.raw
.endc
.end
