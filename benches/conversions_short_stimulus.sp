* ------------------------------------------------------------------------------
* conversions_short_stimulus.sp     sources and loads of four conversions
* ------------------------------------------------------------------------------

* shared with the power budget deck

* supplies, the macro's apart from the drivers and loads
vmacro vdd  0 pwl(0 0 1n {vdd})
vdrv   vdrv 0 pwl(0 0 1n {vdd})

* CLK rises at 2 ns + k * 10 ns; RST falls at 3 ns. The sources are
* inverted by the kit inverters that drive the pins.
vclksrc clksrc 0 pulse({vdd} 0 2n 30p 30p 4.97n 10n)
vrstsrc rstsrc 0 pwl(0 0 3n 0 3.03n {vdd})

* START 0.2 ns after each CLK edge from 12 ns. STOP pulses of the same shape
* follow it by -40, 200, 440 and 1050 ps. The middle two sit at the centres of
* nominal codes 10 and 22.
vstartsrc startsrc 0 pulse({vdd} 0 12.2n 30p 30p 2.97n 10n)
vstopsrc  stopsrc  0 pwl(0      {vdd} 12.16n {vdd} 12.19n 0 15.16n 0 15.19n {vdd}
+                        22.40n {vdd} 22.43n 0     25.40n 0 25.43n {vdd}
+                        32.64n {vdd} 32.67n 0     35.64n 0 35.67n {vdd}
+                        43.25n {vdd} 43.28n 0     46.25n 0 46.28n {vdd})

xdrvclk   clk   clksrc   vdrv 0 sg13g2_inv_2
xdrvrst   rst   rstsrc   vdrv 0 sg13g2_inv_2
xdrvstart start startsrc vdrv 0 sg13g2_inv_2
xdrvstop  stop  stopsrc  vdrv 0 sg13g2_inv_2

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
