gadvin conversions: 16 conversions at 100 MS/s, -40 to 1050 ps, after one interrupted by RST
* ------------------------------------------------------------------------------
* conversions.sp     whole-core conversions and supply power
* ------------------------------------------------------------------------------

.include $ROOT/build/spice/line40_section.spice
.include $ROOT/spice/vdl_line.spice
.include $ROOT/spice/parity_gates.spice
.include $ROOT/spice/output_flops.spice
.include $ROOT/spice/gray_to_binary.spice
.include $ROOT/spice/gadvin_core.spice

* ==============================================================================
* Stimulus
* ==============================================================================

* supplies, the macro's apart from the drivers and loads
vmacro vdd  0 pwl(0 0 1n {vdd})
vdrv   vdrv 0 pwl(0 0 1n {vdd})

* CLK rises at 2 ns + k * 10 ns; RST falls at 3 ns. The sources are
* inverted by the kit inverters that drive the pins.
vclksrc clksrc 0 pulse({vdd} 0 2n 30p 30p 4.97n 10n)

* The period at 12 ns is interrupted. RST is high from 12.6 to 13.6 ns, after
* START and STOP have launched and before the capture, and is released while
* both inputs are still high. That period must read no VALID.
vrstsrc rstsrc 0 pwl(0 0 3n 0 3.03n {vdd} 12.6n {vdd} 12.63n 0 13.6n 0 13.63n {vdd})

* START 0.2 ns after each CLK edge from 12 ns, STOP 0.2 ns after it in the
* interrupted period. From 22 ns STOP runs with a period 1090/15 ps longer, so
* the interval steps evenly from -40 ps to 1050 ps over 16 conversions. The
* second STOP source is in series and takes the interrupted pulse alone.
vstartsrc startsrc 0 pulse({vdd} 0 12.2n 30p 30p 2.97n 10n)
vstopsrc  stopsrc  stopmid pulse({vdd} 0 22.16n 30p 30p 2.97n {10n+1090p/15})
vstopint  stopmid  0 pwl(0 0 12.4n 0 12.43n {-vdd} 15.4n {-vdd} 15.43n 0)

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
+ v(code0) v(code1) v(code2) v(code3) v(code4) i(vmacro)

.control
set num_threads=1

* The codes lie 70 ps apart and power is a charge, so a relative tolerance
* of 1e-3 serves here; it runs about three times faster than 1e-4.
option reltol=1e-3

* Without a step limit ngspice takes the 20 ps print step as one, also while
* the core is idle; 100 ps gave the same codes and power at typical in 16%
* less CPU time.
tran 20p 182.1n 0 100p

* macro supply power over the 16 conversion periods, without the interrupted
* one; measured here, because ngspice evaluates netlist measures a second time
* in batch mode and fails on a param measure there
meas tran macro_current avg i(vmacro) from=22n to=182n
meas tran macro_supply  avg v(vdd)    from=22n to=182n
let power_mw = -macro_current * macro_supply * 1e3
echo "power_mw = $&power_mw"

set filetype=binary
write waves.raw
.endc
.end
