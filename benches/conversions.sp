gadvin conversions: 16 conversions at 100 MS/s, -40 to 1050 ps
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
vrstsrc rstsrc 0 pwl(0 0 3n 0 3.03n {vdd})

* START 0.2 ns after each CLK edge from 12 ns. STOP runs with a period 1090/15 ps
* longer, so the interval steps evenly from -40 ps to 1050 ps over 16 periods.
vstartsrc startsrc 0 pulse({vdd} 0 12.2n 30p 30p 2.97n 10n)
vstopsrc  stopsrc  0 pulse({vdd} 0 12.16n 30p 30p 2.97n {10n+1090p/15})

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
tran 20p 172.1n

* macro supply power over the 16 conversion periods; measured here, because
* ngspice evaluates netlist measures a second time in batch mode and fails
* on a param measure there
meas tran macro_current avg i(vmacro) from=12n to=172n
meas tran macro_supply  avg v(vdd)    from=12n to=172n
let power_mw = -macro_current * macro_supply * 1e3
echo "power_mw = $&power_mw"

set filetype=binary
write waves.raw
.endc
.end
