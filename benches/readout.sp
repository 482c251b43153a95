gadvin readout: capture and reset with START on the CLK edge
* ------------------------------------------------------------------------------
* readout.sp     capture, VALID and reset margin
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

* START on the CLK edge, 0.3 ns pulses. Intervals by period: 1050 ps at 12 ns,
* -40 ps at 22 ns, 310 ps (mid-scale) at 32 ns, 320 ps at 42 ns, none at 52 ns
* (idle), 600 ps at 62 ns. START leaves its source 20 ps after CLK, because the
* heavier CLK pin would otherwise rise after START and put the conversion in
* the period before.
vstartsrc startsrc 0 pwl(0 {vdd}
+ 12.02n {vdd} 12.05n 0 12.32n 0 12.35n {vdd} 22.02n {vdd} 22.05n 0 22.32n 0 22.35n {vdd} 32.02n {vdd} 32.05n 0 32.32n 0 32.35n {vdd} 42.02n {vdd} 42.05n 0 42.32n 0 42.35n {vdd} 62.02n {vdd} 62.05n 0 62.32n 0 62.35n {vdd})
vstopsrc  stopsrc  0 pwl(0 {vdd}
+ 13.07n {vdd} 13.1n 0 13.37n 0 13.4n {vdd} 21.98n {vdd} 22.01n 0 22.28n 0 22.31n {vdd} 32.33n {vdd} 32.36n 0 32.63n 0 32.66n {vdd} 42.34n {vdd} 42.37n 0 42.64n 0 42.67n {vdd} 62.62n {vdd} 62.65n 0 62.92n 0 62.95n {vdd})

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

.save v(vdd) v(clk) v(rst) v(start) v(stop) v(valid) v(xdut.rb)
+ v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.start_line0) v(xdut.stop_linea) v(xdut.xgroupa.xsection.s1) v(xdut.xgroupa.xsection.p1)
+ v(xdut.xgroupa.xsection.s2) v(xdut.xgroupa.xsection.p2) v(xdut.xgroupa.xsection.s3)
+ v(xdut.xgroupa.xsection.p3) v(xdut.xgroupa.xsection.s4) v(xdut.xgroupa.xsection.p4)
+ v(xdut.xgroupa.xsection.s5) v(xdut.xgroupa.xsection.p5) v(xdut.xgroupa.xsection.s6)
+ v(xdut.xgroupa.xsection.p6) v(xdut.xgroupa.xsection.s7) v(xdut.xgroupa.xsection.p7)
+ v(xdut.xgroupa.s0_8) v(xdut.xgroupa.pa8) v(xdut.xgroupa.s0_9) v(xdut.xgroupa.pa9)
+ v(xdut.xgroupa.s0_10) v(xdut.xgroupa.pa10) v(xdut.xgroupa.s0_11) v(xdut.xgroupa.pa11)
+ v(xdut.xgroupa.s0_12) v(xdut.xgroupa.pa12) v(xdut.xgroupa.s0_13) v(xdut.xgroupa.pa13)
+ v(xdut.xgroupa.s0_14) v(xdut.xgroupa.pa14) v(xdut.xgroupa.s0_15) v(xdut.xgroupa.pa15)
+ v(xdut.xgroupa.s0_16) v(xdut.xgroupa.pa16) v(xdut.l0s1) v(xdut.l0r1)
+ v(xdut.xgroupa.xsection.xa1_q) v(xdut.xgroupa.xsection.xa1_qb) v(xdut.l0s2) v(xdut.l0r2)
+ v(xdut.xgroupa.xsection.xa2_q) v(xdut.xgroupa.xsection.xa2_qb) v(xdut.l0s3) v(xdut.l0r3)
+ v(xdut.xgroupa.xsection.xa3_q) v(xdut.xgroupa.xsection.xa3_qb) v(xdut.l0s4) v(xdut.l0r4)
+ v(xdut.xgroupa.xsection.xa4_q) v(xdut.xgroupa.xsection.xa4_qb) v(xdut.l0s5) v(xdut.l0r5)
+ v(xdut.xgroupa.xsection.xa5_q) v(xdut.xgroupa.xsection.xa5_qb) v(xdut.l0s6) v(xdut.l0r6)
+ v(xdut.xgroupa.xsection.xa6_q) v(xdut.xgroupa.xsection.xa6_qb) v(xdut.l0s7) v(xdut.l0r7)
+ v(xdut.xgroupa.xsection.xa7_q) v(xdut.xgroupa.xsection.xa7_qb) v(xdut.l0s8) v(xdut.l0r8)
+ v(xdut.xgroupa.xsection.xa8_q) v(xdut.xgroupa.xsection.xa8_qb) v(xdut.l0s9) v(xdut.l0r9)
+ v(xdut.xgroupa.x0_9.xa.q) v(xdut.xgroupa.x0_9.xa.qb) v(xdut.l0s10) v(xdut.l0r10)
+ v(xdut.xgroupa.x0_10.xa.q) v(xdut.xgroupa.x0_10.xa.qb) v(xdut.l0s11) v(xdut.l0r11)
+ v(xdut.xgroupa.x0_11.xa.q) v(xdut.xgroupa.x0_11.xa.qb) v(xdut.l0s12) v(xdut.l0r12)
+ v(xdut.xgroupa.x0_12.xa.q) v(xdut.xgroupa.x0_12.xa.qb) v(xdut.l0s13) v(xdut.l0r13)
+ v(xdut.xgroupa.x0_13.xa.q) v(xdut.xgroupa.x0_13.xa.qb) v(xdut.l0s14) v(xdut.l0r14)
+ v(xdut.xgroupa.x0_14.xa.q) v(xdut.xgroupa.x0_14.xa.qb) v(xdut.l0s15) v(xdut.l0r15)
+ v(xdut.xgroupa.x0_15.xa.q) v(xdut.xgroupa.x0_15.xa.qb) v(xdut.l0s16) v(xdut.l0r16)
+ v(xdut.xgroupa.x0_16.xa.q) v(xdut.xgroupa.x0_16.xa.qb) v(xdut.start_line1) v(xdut.xgroupa.s1_1)
+ v(xdut.xgroupa.s1_2) v(xdut.xgroupa.s1_3) v(xdut.xgroupa.s1_4) v(xdut.xgroupa.s1_5)
+ v(xdut.xgroupa.s1_6) v(xdut.xgroupa.s1_7) v(xdut.xgroupa.s1_8) v(xdut.l1s1) v(xdut.l1r1)
+ v(xdut.xgroupa.x1_1.xa.q) v(xdut.xgroupa.x1_1.xa.qb) v(xdut.l1s2) v(xdut.l1r2)
+ v(xdut.xgroupa.x1_2.xa.q) v(xdut.xgroupa.x1_2.xa.qb) v(xdut.l1s3) v(xdut.l1r3)
+ v(xdut.xgroupa.x1_3.xa.q) v(xdut.xgroupa.x1_3.xa.qb) v(xdut.l1s4) v(xdut.l1r4)
+ v(xdut.xgroupa.x1_4.xa.q) v(xdut.xgroupa.x1_4.xa.qb) v(xdut.l1s5) v(xdut.l1r5)
+ v(xdut.xgroupa.x1_5.xa.q) v(xdut.xgroupa.x1_5.xa.qb) v(xdut.l1s6) v(xdut.l1r6)
+ v(xdut.xgroupa.x1_6.xa.q) v(xdut.xgroupa.x1_6.xa.qb) v(xdut.l1s7) v(xdut.l1r7)
+ v(xdut.xgroupa.x1_7.xa.q) v(xdut.xgroupa.x1_7.xa.qb) v(xdut.l1s8) v(xdut.l1r8)
+ v(xdut.xgroupa.x1_8.xa.q) v(xdut.xgroupa.x1_8.xa.qb) v(xdut.start_line2) v(xdut.xgroupa.s2_1)
+ v(xdut.xgroupa.s2_2) v(xdut.xgroupa.s2_3) v(xdut.xgroupa.s2_4) v(xdut.l2s1) v(xdut.l2r1)
+ v(xdut.xgroupa.x2_1.xa.q) v(xdut.xgroupa.x2_1.xa.qb) v(xdut.l2s2) v(xdut.l2r2)
+ v(xdut.xgroupa.x2_2.xa.q) v(xdut.xgroupa.x2_2.xa.qb) v(xdut.l2s3) v(xdut.l2r3)
+ v(xdut.xgroupa.x2_3.xa.q) v(xdut.xgroupa.x2_3.xa.qb) v(xdut.l2s4) v(xdut.l2r4)
+ v(xdut.xgroupa.x2_4.xa.q) v(xdut.xgroupa.x2_4.xa.qb) v(xdut.start_line3) v(xdut.stop_lineb)
+ v(xdut.xgroupb.s3_1) v(xdut.xgroupb.pb1) v(xdut.xgroupb.s3_2) v(xdut.xgroupb.pb2) v(xdut.l3s1)
+ v(xdut.l3r1) v(xdut.xgroupb.x3_1.xa.q) v(xdut.xgroupb.x3_1.xa.qb) v(xdut.l3s2) v(xdut.l3r2)
+ v(xdut.xgroupb.x3_2.xa.q) v(xdut.xgroupb.x3_2.xa.qb) v(xdut.start_line4) v(xdut.xgroupb.s4_1)
+ v(xdut.l4s1) v(xdut.l4r1) v(xdut.xgroupb.x4_1.xa.q) v(xdut.xgroupb.x4_1.xa.qb)

.control
set num_threads=1

* A code is judged against the thresholds measured in the same run, and the
* reset margin is in ns, so a relative tolerance of 1e-3 serves here, as in
* the conversions bench, with a 100 ps step limit for the idle stretches. At
* cold it gave the same codes and VALID, a reset margin 12 ps smaller
* (1.419 ns) and thresholds up to 3% shorter, in 38% of the CPU time.
option reltol=1e-3
tran 20p 72.2n 0 100p
set filetype=binary
write waves.raw
.endc
.end
