gadvin model line copies: more draws of stop line B and lines 2 to 4
* ------------------------------------------------------------------------------
* line_copies.sp     stop line B and its lines, and line 2, repeated
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/vdl_line.spice

* Stop line B, line 3's first stage, the 320 ps stages and line 2's 160 ps
* stages are too few for a sigma from eight seeds alone. This deck repeats
* them as in group B of the core: three stop lines B, each with a line 3 on
* its taps, one of them with line 4 as well and the others with a dummy input
* in its place, and one line 2. One start and one stop buffer drive them
* from outputs that are the same inverter as in the core with a load of the
* same kind. Line 2's arbiters see an idle stop tap, as they do in the stage
* deck until their start edges have passed. The model bench runs this deck
* without mismatch and under the characterisation seeds.

* ==============================================================================
* Supplies, reset and launch
* ==============================================================================

* as in the stage deck
vmacro vdd  0 {vdd}
vdrv   vdrv 0 {vdd}
vstartsrc startsrc 0 pwl(0 {vdd} 0.6n {vdd} 0.63n 0)
vstopsrc  stopsrc  0 pwl(0 {vdd} 1.7n {vdd} 1.73n 0)
vrbsrc    rbsrc    0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0)

xdrvrb rb rbsrc vdrv 0 sg13g2_inv_4
xdrvrl rl rb    vdrv 0 sg13g2_inv_16

* ==============================================================================
* Edge buffers
* ==============================================================================

xpinstart start startsrc vdrv 0 sg13g2_inv_2
xpinstop  stop  stopsrc  vdrv 0 sg13g2_inv_2
xstartbuf start rb start_3a start_3b start_3c start_line2 start_line4 vdd 0 edge_buffer
xstopbuf  stop  rb stop_ba stop_bb stop_bc stop_spare3 stop_spare4 vdd 0 edge_buffer
xspare3 stop_spare3 rl vdd 0 vdl_spare
xspare4 stop_spare4 rl vdd 0 vdl_spare

* ==============================================================================
* Stop lines B with lines 3 and 4
* ==============================================================================

* copy a, with line 4
xrailpba vpba rl vdd vdl_rail
xrails3a vps3a rl vdd vdl_rail
xrails4  vps4  rl vdd vdl_rail
xpba1 stop_ba pba1 ypba1 vpba rl vdd 0 vdl_stop recl={rec_long} tapc={wire_tap_b}
xpba2 pba1 pba2 ypba2 vpba rl vdd 0 vdl_stop recl={rec_long} tapc={wire_tap_b}
xpbad pba2 pbad vpba rl vdd 0 vdl_end_stop recl={rec_long}
x3a_1 start_3a s3a_1 ypba1 ts3a_1 tr3a_1 vps3a rl vdd 0 vdl_start_b capw={mim_l3_first} recl={rec_long}
x3a_2 s3a_1 s3a_2 ypba2 ts3a_2 tr3a_2 vps3a rl vdd 0 vdl_start_b capw={mim_l3_second} recl={rec_long}
x3a_d s3a_2 s3a_d vps3a rl vdd 0 vdl_end_start recl={rec_long}
x4_1 start_line4 s4_1 ypba1 ts4_1 tr4_1 vps4 rl vdd 0 vdl_start_b capw={mim_l4_first} recl={rec_long}
x4_d s4_1 s4_d vps4 rl vdd 0 vdl_end_start recl={rec_long}
xdpba2 ypba2 vdd 0 arbiter_dummy

* copy b
xrailpbb vpbb rl vdd vdl_rail
xrails3b vps3b rl vdd vdl_rail
xpbb1 stop_bb pbb1 ypbb1 vpbb rl vdd 0 vdl_stop recl={rec_long} tapc={wire_tap_b}
xpbb2 pbb1 pbb2 ypbb2 vpbb rl vdd 0 vdl_stop recl={rec_long} tapc={wire_tap_b}
xpbbd pbb2 pbbd vpbb rl vdd 0 vdl_end_stop recl={rec_long}
x3b_1 start_3b s3b_1 ypbb1 ts3b_1 tr3b_1 vps3b rl vdd 0 vdl_start_b capw={mim_l3_first} recl={rec_long}
x3b_2 s3b_1 s3b_2 ypbb2 ts3b_2 tr3b_2 vps3b rl vdd 0 vdl_start_b capw={mim_l3_second} recl={rec_long}
x3b_d s3b_2 s3b_d vps3b rl vdd 0 vdl_end_start recl={rec_long}
xdpbb1 ypbb1 vdd 0 arbiter_dummy
xdpbb2 ypbb2 vdd 0 arbiter_dummy

* copy c
xrailpbc vpbc rl vdd vdl_rail
xrails3c vps3c rl vdd vdl_rail
xpbc1 stop_bc pbc1 ypbc1 vpbc rl vdd 0 vdl_stop recl={rec_long} tapc={wire_tap_b}
xpbc2 pbc1 pbc2 ypbc2 vpbc rl vdd 0 vdl_stop recl={rec_long} tapc={wire_tap_b}
xpbcd pbc2 pbcd vpbc rl vdd 0 vdl_end_stop recl={rec_long}
x3c_1 start_3c s3c_1 ypbc1 ts3c_1 tr3c_1 vps3c rl vdd 0 vdl_start_b capw={mim_l3_first} recl={rec_long}
x3c_2 s3c_1 s3c_2 ypbc2 ts3c_2 tr3c_2 vps3c rl vdd 0 vdl_start_b capw={mim_l3_second} recl={rec_long}
x3c_d s3c_2 s3c_d vps3c rl vdd 0 vdl_end_start recl={rec_long}
xdpbc1 ypbc1 vdd 0 arbiter_dummy
xdpbc2 ypbc2 vdd 0 arbiter_dummy

* ==============================================================================
* Line 2
* ==============================================================================

xrails2 vps2 rl vdd vdl_rail
x2_1 start_line2 s2_1 vdd ts2_1 tr2_1 vps2 rl vdd 0 vdl_start_col capw={mim_l2_first}
x2_2 s2_1 s2_2 vdd ts2_2 tr2_2 vps2 rl vdd 0 vdl_start_col capw={mim_l2_second}
x2_3 s2_2 s2_3 vdd ts2_3 tr2_3 vps2 rl vdd 0 vdl_start_col capw={mim_l2_later}
x2_4 s2_3 s2_4 vdd ts2_4 tr2_4 vps2 rl vdd 0 vdl_start_col capw={mim_l2_later}
x2_d s2_4 s2_d vps2 rl vdd 0 vdl_end_start

* ==============================================================================
* Run
* ==============================================================================

.save v(vdd) v(start) v(stop) v(start_3a) v(start_3b) v(start_3c) v(start_line2) v(start_line4)
+ v(stop_ba) v(stop_bb) v(stop_bc) v(stop_spare3) v(stop_spare4) v(pba1) v(ypba1) v(pba2) v(ypba2)
+ v(s3a_1) v(x3a_1.ys) v(x3a_1.xa.q) v(x3a_1.xa.rd) v(s3a_2) v(x3a_2.ys) v(x3a_2.xa.q)
+ v(x3a_2.xa.rd) v(pbb1) v(ypbb1) v(pbb2) v(ypbb2) v(s3b_1) v(x3b_1.ys) v(x3b_1.xa.q)
+ v(x3b_1.xa.rd) v(s3b_2) v(x3b_2.ys) v(x3b_2.xa.q) v(x3b_2.xa.rd) v(pbc1) v(ypbc1) v(pbc2)
+ v(ypbc2) v(s3c_1) v(x3c_1.ys) v(x3c_1.xa.q) v(x3c_1.xa.rd) v(s3c_2) v(x3c_2.ys) v(x3c_2.xa.q)
+ v(x3c_2.xa.rd) v(s4_1) v(x4_1.ys) v(x4_1.xa.q) v(x4_1.xa.rd) v(s2_1) v(x2_1.ys) v(x2_1.xa.q)
+ v(s2_2) v(x2_2.ys) v(x2_2.xa.q) v(s2_3) v(x2_3.ys) v(x2_3.xa.q) v(s2_4) v(x2_4.ys)
+ v(x2_4.xa.q)

.csparam edge_level = {0.9 * vdd}

.control
set num_threads=1

* The run ends once the STOP edge has left stage 2 of every stop line B and
* reached the arbiters behind it, after every start stage read.
stop when time > 1.7n when v(pba2) > $&edge_level when v(pbb2) > $&edge_level when v(pbc2) > $&edge_level when v(x3a_2.xa.rd) > $&edge_level when v(x3b_2.xa.rd) > $&edge_level when v(x3c_2.xa.rd) > $&edge_level when v(s2_4) > $&edge_level
tran 10p 4.6n 0 100p
set filetype=binary
write waves.raw
.endc
.end
