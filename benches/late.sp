gadvin late: full-scale conversion with START at 0.5 ns, then two more
* ------------------------------------------------------------------------------
* late.sp     late full-scale conversion and the two after it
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

* CLK falls at 2 ns and rises at 7 ns + k * 10 ns, and RST falls at 1.5 ns.
* The line reset is released only after a falling CLK edge without RST, so
* the first edge falls to arm the lines and the first period converts. The
* sources are inverted by the kit inverters on the pins.
vclksrc clksrc 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
vrstsrc rstsrc 0 pwl(0 0 1.5n 0 1.53n {vdd})

* Late conversion: START 0.5 ns after the 7 ns edge, STOP 1050 ps later, both
* held for 5 ns. Mid-scale conversion: START 0.2 ns after the 17 ns edge,
* STOP 310 ps later, 0.3 ns pulses. START leaves its source 20 ps late, so
* that it still follows CLK by 0.5 ns at the pins, where CLK is the heavier.
* The last conversion has STOP 0.2 ns after the 27 ns edge and START 300 ps
* later, so that STOP wins every arbiter alone for the thresholds; it reads 0.
vstartsrc startsrc 0 pwl(0 {vdd}
+ 7.52n {vdd} 7.55n 0 12.52n 0 12.55n {vdd} 17.22n {vdd} 17.25n 0 17.52n 0 17.55n {vdd}
+ 27.52n {vdd} 27.55n 0 27.82n 0 27.85n {vdd})
vstopsrc  stopsrc  0 pwl(0 {vdd}
+ 8.57n {vdd} 8.6n 0 13.57n 0 13.6n {vdd} 17.53n {vdd} 17.56n 0 17.83n 0 17.86n {vdd}
+ 27.22n {vdd} 27.25n 0 27.52n 0 27.55n {vdd})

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

* pins, capture clock, line reset, line 0's last decision and its Gray bit
.save v(vdd) v(clk) v(start) v(stop) v(valid)
+ v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.clkb) v(xdut.rl) v(xdut.l0s16) v(xdut.g0)

* line inputs, taps and latch nodes, for the thresholds
.save v(xdut.start_line0) v(xdut.start_line1) v(xdut.start_line2) v(xdut.start_line3) v(xdut.start_line4)
+ v(xdut.stop_linea) v(xdut.stop_lineb)
+ v(xdut.xgroupa.xsection.s1) v(xdut.xgroupa.xsection.s2) v(xdut.xgroupa.xsection.s3) v(xdut.xgroupa.xsection.s4)
+ v(xdut.xgroupa.xsection.s5) v(xdut.xgroupa.xsection.s6) v(xdut.xgroupa.xsection.s7)
+ v(xdut.xgroupa.xsection.p1) v(xdut.xgroupa.xsection.p2) v(xdut.xgroupa.xsection.p3) v(xdut.xgroupa.xsection.p4)
+ v(xdut.xgroupa.xsection.p5) v(xdut.xgroupa.xsection.p6) v(xdut.xgroupa.xsection.p7)
+ v(xdut.xgroupa.s0_8) v(xdut.xgroupa.s0_9) v(xdut.xgroupa.s0_10) v(xdut.xgroupa.s0_11) v(xdut.xgroupa.s0_12)
+ v(xdut.xgroupa.s0_13) v(xdut.xgroupa.s0_14) v(xdut.xgroupa.s0_15) v(xdut.xgroupa.s0_16)
+ v(xdut.xgroupa.pa8) v(xdut.xgroupa.pa9) v(xdut.xgroupa.pa10) v(xdut.xgroupa.pa11) v(xdut.xgroupa.pa12)
+ v(xdut.xgroupa.pa13) v(xdut.xgroupa.pa14) v(xdut.xgroupa.pa15) v(xdut.xgroupa.pa16)
+ v(xdut.xgroupa.s1_1) v(xdut.xgroupa.s1_2) v(xdut.xgroupa.s1_3) v(xdut.xgroupa.s1_4)
+ v(xdut.xgroupa.s1_5) v(xdut.xgroupa.s1_6) v(xdut.xgroupa.s1_7) v(xdut.xgroupa.s1_8)
+ v(xdut.xgroupa.s2_1) v(xdut.xgroupa.s2_2) v(xdut.xgroupa.s2_3) v(xdut.xgroupa.s2_4)
+ v(xdut.xgroupb.s3_1) v(xdut.xgroupb.s3_2) v(xdut.xgroupb.s4_1) v(xdut.xgroupb.pb1) v(xdut.xgroupb.pb2)
+ v(xdut.xgroupa.xsection.xa1_q) v(xdut.xgroupa.xsection.xa1_qb) v(xdut.xgroupa.xsection.xa2_q) v(xdut.xgroupa.xsection.xa2_qb)
+ v(xdut.xgroupa.xsection.xa3_q) v(xdut.xgroupa.xsection.xa3_qb) v(xdut.xgroupa.xsection.xa4_q) v(xdut.xgroupa.xsection.xa4_qb)
+ v(xdut.xgroupa.xsection.xa5_q) v(xdut.xgroupa.xsection.xa5_qb) v(xdut.xgroupa.xsection.xa6_q) v(xdut.xgroupa.xsection.xa6_qb)
+ v(xdut.xgroupa.xsection.xa7_q) v(xdut.xgroupa.xsection.xa7_qb) v(xdut.xgroupa.xsection.xa8_q) v(xdut.xgroupa.xsection.xa8_qb)
+ v(xdut.xgroupa.x0_9.xa.q) v(xdut.xgroupa.x0_9.xa.qb) v(xdut.xgroupa.x0_10.xa.q) v(xdut.xgroupa.x0_10.xa.qb)
+ v(xdut.xgroupa.x0_11.xa.q) v(xdut.xgroupa.x0_11.xa.qb) v(xdut.xgroupa.x0_12.xa.q) v(xdut.xgroupa.x0_12.xa.qb)
+ v(xdut.xgroupa.x0_13.xa.q) v(xdut.xgroupa.x0_13.xa.qb) v(xdut.xgroupa.x0_14.xa.q) v(xdut.xgroupa.x0_14.xa.qb)
+ v(xdut.xgroupa.x0_15.xa.q) v(xdut.xgroupa.x0_15.xa.qb) v(xdut.xgroupa.x0_16.xa.q) v(xdut.xgroupa.x0_16.xa.qb)
+ v(xdut.xgroupa.x1_1.xa.q) v(xdut.xgroupa.x1_1.xa.qb) v(xdut.xgroupa.x1_2.xa.q) v(xdut.xgroupa.x1_2.xa.qb)
+ v(xdut.xgroupa.x1_3.xa.q) v(xdut.xgroupa.x1_3.xa.qb) v(xdut.xgroupa.x1_4.xa.q) v(xdut.xgroupa.x1_4.xa.qb)
+ v(xdut.xgroupa.x1_5.xa.q) v(xdut.xgroupa.x1_5.xa.qb) v(xdut.xgroupa.x1_6.xa.q) v(xdut.xgroupa.x1_6.xa.qb)
+ v(xdut.xgroupa.x1_7.xa.q) v(xdut.xgroupa.x1_7.xa.qb) v(xdut.xgroupa.x1_8.xa.q) v(xdut.xgroupa.x1_8.xa.qb)
+ v(xdut.xgroupa.x2_1.xa.q) v(xdut.xgroupa.x2_1.xa.qb) v(xdut.xgroupa.x2_2.xa.q) v(xdut.xgroupa.x2_2.xa.qb)
+ v(xdut.xgroupa.x2_3.xa.q) v(xdut.xgroupa.x2_3.xa.qb) v(xdut.xgroupa.x2_4.xa.q) v(xdut.xgroupa.x2_4.xa.qb)
+ v(xdut.xgroupb.x3_1.xa.q) v(xdut.xgroupb.x3_1.xa.qb) v(xdut.xgroupb.x3_2.xa.q) v(xdut.xgroupb.x3_2.xa.qb)
+ v(xdut.xgroupb.x4_1.xa.q) v(xdut.xgroupb.x4_1.xa.qb)

.control
set num_threads=1

* the readout bench's tolerance and step limit
option reltol=1e-3
tran 20p 37.2n 0 100p
set filetype=binary
write waves.raw
.endc
.end
