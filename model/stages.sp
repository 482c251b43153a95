gadvin model stages: delays of every stage on transistors
* ------------------------------------------------------------------------------
* stages.sp     every stage of the five lines and two stop lines
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/vdl_line.spice
.include $ROOT/spice/parity_gates.spice

* The two edge buffers drive the lines whole, as in the core, so each stage
* sees the segment before it, the MIM behind the next resistor, its own tap
* loads and the drivers on its rail. The stages are instances of this deck,
* not of vdl_group_a and vdl_group_b, and take their MIM sizes from the
* parameters of vdl_line.spice. The model bench runs the deck once a corner
* without mismatch for the means, and under the characterisation seeds for
* the sigmas; without mismatch it runs it a second time with STOP alone, for
* the delay from each stop tap to the fall of QB.

* ==============================================================================
* Supplies, reset and launch
* ==============================================================================

* supplies, on from the operating point
vmacro vdd  0 {vdd}
vdrv   vdrv 0 {vdd}

* RB low at the operating point, so the lines and arm latches start in the
* reset state without the steps of a supply ramp, and high from 0.1 ns.
* START at 0.6 ns and STOP 1.1 ns later, beyond the last threshold of every
* line at cold, so START wins every arbiter, as it does in the stages ahead
* of the deciding one. With stop_alone set, STOP leaves at 0.6 ns and START
* never does, so every latch takes STOP alone.
.param stop_alone = 0
.param start_at = {stop_alone ? 100n : 0.6n}
.param stop_at  = {stop_alone ? 0.6n : 1.7n}
vstartsrc startsrc 0 pwl(0 {vdd} {start_at} {vdd} {start_at + 30p} 0)
vstopsrc  stopsrc  0 pwl(0 {vdd} {stop_at} {vdd} {stop_at + 30p} 0)
vrbsrc    rbsrc    0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0)

xdrvrb rb rbsrc vdrv 0 sg13g2_inv_4
xdrvrl rl rb    vdrv 0 sg13g2_inv_16

* ==============================================================================
* Edge buffers
* ==============================================================================

xpinstart start startsrc vdrv 0 sg13g2_inv_2
xpinstop  stop  stopsrc  vdrv 0 sg13g2_inv_2
xstartbuf start rb start_line0 start_line1 start_line2 start_line3 start_line4 vdd 0 edge_buffer
xstopbuf  stop  rb stop_linea stop_spare1 stop_spare2 stop_lineb stop_spare4 vdd 0 edge_buffer
xspare1 stop_spare1 rl vdd 0 vdl_spare
xspare2 stop_spare2 rl vdd 0 vdl_spare
xspare4 stop_spare4 rl vdd 0 vdl_spare

* ==============================================================================
* Stop line A with lines 0, 1 and 2
* ==============================================================================

* stages 1 to 8 of line 0 and of stop line A
xsection start_line0 stop_linea s0_8 pa8
+ ts0_1 ts0_2 ts0_3 ts0_4 ts0_5 ts0_6 ts0_7 ts0_8
+ tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 tr0_6 tr0_7 tr0_8
+ ypa1 ypa2 ypa3 ypa4 ypa5 ypa6 ypa7 ypa8 rl vdd 0 line40_section

* rails
xrails0 vps0 rl vdd vdl_rail
xrailpa vpa  rl vdd vdl_rail
xrails1 vps1 rl vdd vdl_rail
xrails2 vps2 rl vdd vdl_rail

* stop line A, stages 9 to 16 and its dummy
xpa9  pa8  pa9  ypa9  vpa rl vdd 0 vdl_stop
xpa10 pa9  pa10 ypa10 vpa rl vdd 0 vdl_stop
xpa11 pa10 pa11 ypa11 vpa rl vdd 0 vdl_stop
xpa12 pa11 pa12 ypa12 vpa rl vdd 0 vdl_stop
xpa13 pa12 pa13 ypa13 vpa rl vdd 0 vdl_stop
xpa14 pa13 pa14 ypa14 vpa rl vdd 0 vdl_stop
xpa15 pa14 pa15 ypa15 vpa rl vdd 0 vdl_stop
xpa16 pa15 pa16 ypa16 vpa rl vdd 0 vdl_stop
xpad  pa16 pad  vpa rl vdd 0 vdl_end_stop

* line 0, stages 9 to 16 and its dummy
x0_9  s0_8  s0_9  ypa9  ts0_9  tr0_9  vps0 rl vdd 0 vdl_start_a capw={mim_l0_later}
x0_10 s0_9  s0_10 ypa10 ts0_10 tr0_10 vps0 rl vdd 0 vdl_start_a capw={mim_l0_later}
x0_11 s0_10 s0_11 ypa11 ts0_11 tr0_11 vps0 rl vdd 0 vdl_start_a capw={mim_l0_later}
x0_12 s0_11 s0_12 ypa12 ts0_12 tr0_12 vps0 rl vdd 0 vdl_start_a capw={mim_l0_later}
x0_13 s0_12 s0_13 ypa13 ts0_13 tr0_13 vps0 rl vdd 0 vdl_start_a capw={mim_l0_later}
x0_14 s0_13 s0_14 ypa14 ts0_14 tr0_14 vps0 rl vdd 0 vdl_start_a capw={mim_l0_later}
x0_15 s0_14 s0_15 ypa15 ts0_15 tr0_15 vps0 rl vdd 0 vdl_start_a capw={mim_l0_later}
x0_16 s0_15 s0_16 ypa16 ts0_16 tr0_16 vps0 rl vdd 0 vdl_start_a capw={mim_l0_later}
x0_d  s0_16 done  vps0 rl vdd 0 vdl_end_start

* line 1
x1_1 start_line1 s1_1 ypa1 ts1_1 tr1_1 vps1 rl vdd 0 vdl_start_col capw={mim_l1_first}
x1_2 s1_1 s1_2 ypa2 ts1_2 tr1_2 vps1 rl vdd 0 vdl_start_col capw={mim_l1_second}
x1_3 s1_2 s1_3 ypa3 ts1_3 tr1_3 vps1 rl vdd 0 vdl_start_col capw={mim_l1_later}
x1_4 s1_3 s1_4 ypa4 ts1_4 tr1_4 vps1 rl vdd 0 vdl_start_col capw={mim_l1_later}
x1_5 s1_4 s1_5 ypa5 ts1_5 tr1_5 vps1 rl vdd 0 vdl_start_col capw={mim_l1_later}
x1_6 s1_5 s1_6 ypa6 ts1_6 tr1_6 vps1 rl vdd 0 vdl_start_col capw={mim_l1_later}
x1_7 s1_6 s1_7 ypa7 ts1_7 tr1_7 vps1 rl vdd 0 vdl_start_col capw={mim_l1_later}
x1_8 s1_7 s1_8 ypa8 ts1_8 tr1_8 vps1 rl vdd 0 vdl_start_col capw={mim_l1_later}
x1_d s1_8 s1_d vps1 rl vdd 0 vdl_end_start

* line 2
x2_1 start_line2 s2_1 ypa1 ts2_1 tr2_1 vps2 rl vdd 0 vdl_start_col capw={mim_l2_first}
x2_2 s2_1 s2_2 ypa2 ts2_2 tr2_2 vps2 rl vdd 0 vdl_start_col capw={mim_l2_second}
x2_3 s2_2 s2_3 ypa3 ts2_3 tr2_3 vps2 rl vdd 0 vdl_start_col capw={mim_l2_later}
x2_4 s2_3 s2_4 ypa4 ts2_4 tr2_4 vps2 rl vdd 0 vdl_start_col capw={mim_l2_later}
x2_d s2_4 s2_d vps2 rl vdd 0 vdl_end_start

* stop tap loads: the wire to lines 1 and 2, and dummy inputs where a line
* has no stage
cypa1 ypa1 0 {wire_section_tap}
cypa2 ypa2 0 {wire_section_tap}
cypa3 ypa3 0 {wire_section_tap}
cypa4 ypa4 0 {wire_section_tap}
cypa5 ypa5 0 {wire_section_tap}
cypa6 ypa6 0 {wire_section_tap}
cypa7 ypa7 0 {wire_section_tap}
cypa8 ypa8 0 {wire_section_tap}
xdpa5   ypa5  vdd 0 arbiter_dummy
xdpa6   ypa6  vdd 0 arbiter_dummy
xdpa7   ypa7  vdd 0 arbiter_dummy
xdpa8   ypa8  vdd 0 arbiter_dummy
xdpa9a  ypa9  vdd 0 arbiter_dummy
xdpa9b  ypa9  vdd 0 arbiter_dummy
xdpa10a ypa10 vdd 0 arbiter_dummy
xdpa10b ypa10 vdd 0 arbiter_dummy
xdpa11a ypa11 vdd 0 arbiter_dummy
xdpa11b ypa11 vdd 0 arbiter_dummy
xdpa12a ypa12 vdd 0 arbiter_dummy
xdpa12b ypa12 vdd 0 arbiter_dummy
xdpa13a ypa13 vdd 0 arbiter_dummy
xdpa13b ypa13 vdd 0 arbiter_dummy
xdpa14a ypa14 vdd 0 arbiter_dummy
xdpa14b ypa14 vdd 0 arbiter_dummy
xdpa15a ypa15 vdd 0 arbiter_dummy
xdpa15b ypa15 vdd 0 arbiter_dummy
xdpa16a ypa16 vdd 0 arbiter_dummy
xdpa16b ypa16 vdd 0 arbiter_dummy

* ==============================================================================
* Stop line B with lines 3 and 4
* ==============================================================================

xrailpb vpb  rl vdd vdl_rail
xrails3 vps3 rl vdd vdl_rail
xrails4 vps4 rl vdd vdl_rail

* stop line B
xpb1 stop_lineb pb1 ypb1 vpb rl vdd 0 vdl_stop recl={rec_long} tapc={wire_tap_b}
xpb2 pb1 pb2 ypb2 vpb rl vdd 0 vdl_stop recl={rec_long} tapc={wire_tap_b}
xpbd pb2 pbd vpb rl vdd 0 vdl_end_stop recl={rec_long}

* line 3
x3_1 start_line3 s3_1 ypb1 ts3_1 tr3_1 vps3 rl vdd 0 vdl_start_b capw={mim_l3_first} recl={rec_long}
x3_2 s3_1 s3_2 ypb2 ts3_2 tr3_2 vps3 rl vdd 0 vdl_start_b capw={mim_l3_second} recl={rec_long}
x3_d s3_2 s3_d vps3 rl vdd 0 vdl_end_start recl={rec_long}

* line 4
x4_1 start_line4 s4_1 ypb1 ts4_1 tr4_1 vps4 rl vdd 0 vdl_start_b capw={mim_l4_first} recl={rec_long}
x4_d s4_1 s4_d vps4 rl vdd 0 vdl_end_start recl={rec_long}

xdpb2 ypb2 vdd 0 arbiter_dummy

* ==============================================================================
* Arbiter output loads
* ==============================================================================

* The parity gates load TS and TR as in the core, because the latch delays
* run to the fall of Q and QB, which the output inverters' loads move.
xparity
+ ts0_1 tr0_2 ts0_3 tr0_4 ts0_5 tr0_6 ts0_7 tr0_8
+ ts0_9 tr0_10 ts0_11 tr0_12 ts0_13 tr0_14 ts0_15 tr0_16
+ ts1_1 tr1_2 ts1_3 tr1_4 ts1_5 tr1_6 ts1_7 tr1_8
+ ts2_1 tr2_2 ts2_3 tr2_4 ts3_1 tr3_2 ts4_1
+ g0 g1 g2 g3 g4 vdd 0 parity_gates

* ==============================================================================
* Run
* ==============================================================================

* The section's arbiter nodes are xa1.q in its schematic and xa1_q in its
* flat extraction; both are saved, and ngspice drops the one that is absent.
.save v(vdd) v(start) v(stop) v(start_line0) v(start_line1) v(start_line2) v(start_line3)
+ v(start_line4) v(stop_linea) v(stop_spare1) v(stop_spare2) v(stop_lineb) v(stop_spare4)
+ v(xsection.ys1) v(ypa1) v(xsection.xa1.q) v(xsection.xa1.rd) v(xsection.xa1.qb)
+ v(xsection.xa1_q) v(xsection.xa1_rd) v(xsection.xa1_qb) v(xsection.s1) v(xsection.p1)
+ v(xsection.ys2) v(ypa2) v(xsection.xa2.q) v(xsection.xa2.rd) v(xsection.xa2.qb)
+ v(xsection.xa2_q) v(xsection.xa2_rd) v(xsection.xa2_qb) v(xsection.s2) v(xsection.p2)
+ v(xsection.ys3) v(ypa3) v(xsection.xa3.q) v(xsection.xa3.rd) v(xsection.xa3.qb)
+ v(xsection.xa3_q) v(xsection.xa3_rd) v(xsection.xa3_qb) v(xsection.s3) v(xsection.p3)
+ v(xsection.ys4) v(ypa4) v(xsection.xa4.q) v(xsection.xa4.rd) v(xsection.xa4.qb)
+ v(xsection.xa4_q) v(xsection.xa4_rd) v(xsection.xa4_qb) v(xsection.s4) v(xsection.p4)
+ v(xsection.ys5) v(ypa5) v(xsection.xa5.q) v(xsection.xa5.rd) v(xsection.xa5.qb)
+ v(xsection.xa5_q) v(xsection.xa5_rd) v(xsection.xa5_qb) v(xsection.s5) v(xsection.p5)
+ v(xsection.ys6) v(ypa6) v(xsection.xa6.q) v(xsection.xa6.rd) v(xsection.xa6.qb)
+ v(xsection.xa6_q) v(xsection.xa6_rd) v(xsection.xa6_qb) v(xsection.s6) v(xsection.p6)
+ v(xsection.ys7) v(ypa7) v(xsection.xa7.q) v(xsection.xa7.rd) v(xsection.xa7.qb)
+ v(xsection.xa7_q) v(xsection.xa7_rd) v(xsection.xa7_qb) v(xsection.s7) v(xsection.p7)
+ v(xsection.ys8) v(ypa8) v(xsection.xa8.q) v(xsection.xa8.rd) v(xsection.xa8.qb)
+ v(xsection.xa8_q) v(xsection.xa8_rd) v(xsection.xa8_qb) v(s0_8) v(pa8) v(s0_9) v(pa9)
+ v(x0_9.ys) v(ypa9) v(x0_9.xa.q) v(x0_9.xa.rd) v(x0_9.xa.qb) v(s0_10) v(pa10) v(x0_10.ys)
+ v(ypa10) v(x0_10.xa.q) v(x0_10.xa.rd) v(x0_10.xa.qb) v(s0_11) v(pa11) v(x0_11.ys) v(ypa11)
+ v(x0_11.xa.q) v(x0_11.xa.rd) v(x0_11.xa.qb) v(s0_12) v(pa12) v(x0_12.ys) v(ypa12)
+ v(x0_12.xa.q) v(x0_12.xa.rd) v(x0_12.xa.qb) v(s0_13) v(pa13) v(x0_13.ys) v(ypa13)
+ v(x0_13.xa.q) v(x0_13.xa.rd) v(x0_13.xa.qb) v(s0_14) v(pa14) v(x0_14.ys) v(ypa14)
+ v(x0_14.xa.q) v(x0_14.xa.rd) v(x0_14.xa.qb) v(s0_15) v(pa15) v(x0_15.ys) v(ypa15)
+ v(x0_15.xa.q) v(x0_15.xa.rd) v(x0_15.xa.qb) v(s0_16) v(pa16) v(x0_16.ys) v(ypa16)
+ v(x0_16.xa.q) v(x0_16.xa.rd) v(x0_16.xa.qb) v(s1_1) v(x1_1.ys) v(x1_1.xa.q) v(x1_1.xa.rd)
+ v(x1_1.xa.qb) v(s1_2) v(x1_2.ys) v(x1_2.xa.q) v(x1_2.xa.rd) v(x1_2.xa.qb) v(s1_3) v(x1_3.ys)
+ v(x1_3.xa.q) v(x1_3.xa.rd) v(x1_3.xa.qb) v(s1_4) v(x1_4.ys) v(x1_4.xa.q) v(x1_4.xa.rd)
+ v(x1_4.xa.qb) v(s1_5) v(x1_5.ys) v(x1_5.xa.q) v(x1_5.xa.rd) v(x1_5.xa.qb) v(s1_6) v(x1_6.ys)
+ v(x1_6.xa.q) v(x1_6.xa.rd) v(x1_6.xa.qb) v(s1_7) v(x1_7.ys) v(x1_7.xa.q) v(x1_7.xa.rd)
+ v(x1_7.xa.qb) v(s1_8) v(x1_8.ys) v(x1_8.xa.q) v(x1_8.xa.rd) v(x1_8.xa.qb) v(s2_1) v(x2_1.ys)
+ v(x2_1.xa.q) v(x2_1.xa.rd) v(x2_1.xa.qb) v(s2_2) v(x2_2.ys) v(x2_2.xa.q) v(x2_2.xa.rd)
+ v(x2_2.xa.qb) v(s2_3) v(x2_3.ys) v(x2_3.xa.q) v(x2_3.xa.rd) v(x2_3.xa.qb) v(s2_4) v(x2_4.ys)
+ v(x2_4.xa.q) v(x2_4.xa.rd) v(x2_4.xa.qb) v(pb1) v(ypb1) v(pb2) v(ypb2) v(s3_1) v(x3_1.ys)
+ v(x3_1.xa.q) v(x3_1.xa.rd) v(x3_1.xa.qb) v(s3_2) v(x3_2.ys) v(x3_2.xa.q) v(x3_2.xa.rd)
+ v(x3_2.xa.qb) v(s4_1) v(x4_1.ys) v(x4_1.xa.q) v(x4_1.xa.rd) v(x4_1.xa.qb)

* levels at which an edge has passed
.csparam edge_level   = {0.9 * vdd}
.csparam fallen_level = {0.1 * vdd}

* set by the model bench where it also wants the run with STOP alone
.param also_alone = 0
.csparam also_alone = {also_alone}

.control
set num_threads=1

* The run ends once both edges have left stage 16 of line 0 and stop line A
* and the stage's latch has taken its winner, the last stage that the model
* reads. The guard time is a corner of the STOP source, so it adds no
* breakpoint and every step up to the end is the one of the whole run. The
* end time leaves room for lines slower than the design's, as under a
* planted MIM fault; the stop ends every other run well before it.
stop when time > 1.7n when v(s0_16) > $&edge_level when v(x0_16.xa.q) < $&fallen_level when v(pa16) > $&edge_level when v(x0_16.xa.rd) > $&edge_level
tran 10p 8n 0 100p
set filetype=binary
write waves.raw

* STOP alone, in the same session to spare a second load of the models; the
* run ends at stop line A's stage 16
if also_alone > 0
  delete all
  alterparam stop_alone = 1
  reset
  stop when time > 0.6n when v(pa16) > $&edge_level when v(x0_16.xa.qb) < $&fallen_level
  tran 10p 8n 0 100p
  write alone.raw
end
.endc
.end
