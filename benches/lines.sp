gadvin lines: thresholds of the five transistor lines
* ------------------------------------------------------------------------------
* lines.sp     thresholds of the edge buffers and five lines
* ------------------------------------------------------------------------------

.include $ROOT/build/spice/line40_section.spice
.include $ROOT/spice/vdl_line.spice
.include $ROOT/spice/parity_gates.spice

* ==============================================================================
* Edge buffers, lines and their parity-gate load
* ==============================================================================

* Node names follow gadvin_core, so the taps read alike in every bench.
.subckt lines_dut START STOP RB RL G0 G1 G2 G3 G4 VDD VSS
xstartbuf START RB start_line0 start_line1 start_line2 start_line3 start_line4 VDD VSS edge_buffer
xstopbuf  STOP  RB stop_linea stop_spare1 stop_spare2 stop_lineb stop_spare4 VDD VSS edge_buffer
xspare1 stop_spare1 RL VDD VSS vdl_spare
xspare2 stop_spare2 RL VDD VSS vdl_spare
xspare4 stop_spare4 RL VDD VSS vdl_spare

xgroupa start_line0 start_line1 start_line2 stop_linea
+ l0s1 l0s2 l0s3 l0s4 l0s5 l0s6 l0s7 l0s8 l0s9 l0s10 l0s11 l0s12 l0s13 l0s14 l0s15 l0s16
+ l0r1 l0r2 l0r3 l0r4 l0r5 l0r6 l0r7 l0r8 l0r9 l0r10 l0r11 l0r12 l0r13 l0r14 l0r15 l0r16
+ l1s1 l1s2 l1s3 l1s4 l1s5 l1s6 l1s7 l1s8
+ l1r1 l1r2 l1r3 l1r4 l1r5 l1r6 l1r7 l1r8
+ l2s1 l2s2 l2s3 l2s4
+ l2r1 l2r2 l2r3 l2r4
+ done RL VDD VSS vdl_group_a

xgroupb start_line3 start_line4 stop_lineb l3s1 l3s2 l4s1 l3r1 l3r2 l4r1 RL VDD VSS vdl_group_b

xparity
+ l0s1 l0r2 l0s3 l0r4 l0s5 l0r6 l0s7 l0r8
+ l0s9 l0r10 l0s11 l0r12 l0s13 l0r14 l0s15 l0r16
+ l1s1 l1r2 l1s3 l1r4 l1s5 l1r6 l1s7 l1r8
+ l2s1 l2r2 l2s3 l2r4 l3s1 l3r2 l4s1
+ G0 G1 G2 G3 G4 VDD VSS parity_gates
.ends lines_dut

* ==============================================================================
* Stimulus
* ==============================================================================

* supplies
vmacro vdd  0 pwl(0 0 1n {vdd})
vdrv   vdrv 0 pwl(0 0 1n {vdd})

* Launch A at 4 ns, 3 ns after the supply ramp, with STOP 1100 ps ahead, so
* STOP wins every arbiter alone. Launch B at 15.5 ns with START 2000 ps ahead,
* so START wins every one alone, also on lines slowed by a wrong MIM at cold,
* whose last threshold lies near 1.5 ns. The sources are inverted by the pin
* drivers.
vstartsrc startsrc 0 pwl(0 0 1n {vdd} 5.1n {vdd} 5.13n 0 8.1n 0 8.13n {vdd}
+ 15.5n {vdd} 15.53n 0 18.5n 0 18.53n {vdd})
vstopsrc  stopsrc  0 pwl(0 0 1n {vdd} 4n {vdd} 4.03n 0 7n 0 7.03n {vdd}
+ 17.5n {vdd} 17.53n 0 20.5n 0 20.53n {vdd})

* RB low through the ramp and 2 ns after it, then a 2 ns reset pulse between
* the launches, late enough for a START path slowed by a wrong MIM at cold
vrbsrc rbsrc 0 pwl(0 0 1n {vdd} 3n {vdd} 3.03n 0 10.5n 0 10.53n {vdd} 12.5n {vdd} 12.53n 0)

xdrvstart start startsrc vdrv 0 sg13g2_inv_2
xdrvstop  stop  stopsrc  vdrv 0 sg13g2_inv_2
xdrvrb    rb    rbsrc    vdrv 0 sg13g2_inv_4
xdrvrl    rl    rb       vdrv 0 sg13g2_inv_16

xdut start stop rb rl g0 g1 g2 g3 g4 vdd 0 lines_dut

* ==============================================================================
* Schematic stop line A, for the shift of lines 1 and 2
* ==============================================================================

* Stages 1 to 8 of stop line A built from the schematic segment of stages 9
* to 16, with its estimated wire loads and three arbiter inputs on every tap,
* driven from a stop pin and buffer of their own. Lines 1 and 2 would meet
* these taps in the all-schematic lines.
xdrvstopref stopref stopsrc vdrv 0 sg13g2_inv_2
xbufref stopref rb refa refspare1 refspare2 refspare3 refspare4 vdd 0 edge_buffer
xrefspare1 refspare1 rl vdd 0 vdl_spare
xrefspare2 refspare2 rl vdd 0 vdl_spare
xrefspare3 refspare3 rl vdd 0 vdl_spare
xrefspare4 refspare4 rl vdd 0 vdl_spare
xrailref vpref rl vdd vdl_rail
xref1 refa ref1 yref1 vpref rl vdd 0 vdl_stop
xref2 ref1 ref2 yref2 vpref rl vdd 0 vdl_stop
xref3 ref2 ref3 yref3 vpref rl vdd 0 vdl_stop
xref4 ref3 ref4 yref4 vpref rl vdd 0 vdl_stop
xref5 ref4 ref5 yref5 vpref rl vdd 0 vdl_stop
xref6 ref5 ref6 yref6 vpref rl vdd 0 vdl_stop
xref7 ref6 ref7 yref7 vpref rl vdd 0 vdl_stop
xref8 ref7 ref8 yref8 vpref rl vdd 0 vdl_stop
xrefend ref8 refend vpref rl vdd 0 vdl_end_stop
xdref1a yref1 vdd 0 arbiter_dummy
xdref1b yref1 vdd 0 arbiter_dummy
xdref1c yref1 vdd 0 arbiter_dummy
xdref2a yref2 vdd 0 arbiter_dummy
xdref2b yref2 vdd 0 arbiter_dummy
xdref2c yref2 vdd 0 arbiter_dummy
xdref3a yref3 vdd 0 arbiter_dummy
xdref3b yref3 vdd 0 arbiter_dummy
xdref3c yref3 vdd 0 arbiter_dummy
xdref4a yref4 vdd 0 arbiter_dummy
xdref4b yref4 vdd 0 arbiter_dummy
xdref4c yref4 vdd 0 arbiter_dummy
xdref5a yref5 vdd 0 arbiter_dummy
xdref5b yref5 vdd 0 arbiter_dummy
xdref5c yref5 vdd 0 arbiter_dummy
xdref6a yref6 vdd 0 arbiter_dummy
xdref6b yref6 vdd 0 arbiter_dummy
xdref6c yref6 vdd 0 arbiter_dummy
xdref7a yref7 vdd 0 arbiter_dummy
xdref7b yref7 vdd 0 arbiter_dummy
xdref7c yref7 vdd 0 arbiter_dummy
xdref8a yref8 vdd 0 arbiter_dummy
xdref8b yref8 vdd 0 arbiter_dummy
xdref8c yref8 vdd 0 arbiter_dummy

* ==============================================================================
* Run
* ==============================================================================

* saved vectors
.save v(vdd) v(start) v(stop) v(rb) v(refa)
+ v(ref1) v(ref2) v(ref3) v(ref4) v(ref5) v(ref6) v(ref7) v(ref8)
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

* levels at which an edge has passed
.csparam edge_level = {0.9 * vdd}
.csparam fallen_level = {0.1 * vdd}

.control
set num_threads=1

* The run ends once launch B has left stage 16 of line 0 on both paths and
* the stage's latch has taken START. The guard time is a corner of the STOP
* source, so it adds no breakpoint and every step up to the end is the one of
* the whole run.
stop when time > 17.5n when v(xdut.xgroupa.s0_16) > $&edge_level when v(xdut.xgroupa.pa16) > $&edge_level when v(xdut.xgroupa.x0_16.xa.q) < $&fallen_level
tran 10p 24.5n
set filetype=binary
write waves.raw
.endc
.end
