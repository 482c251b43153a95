gadvin model stages: delays of every stage class on transistors
* ------------------------------------------------------------------------------
* stages.sp     stage classes and edge buffers of the five lines
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/vdl_line.spice

* A START and a STOP edge buffer drive the five lines whole, as in the core:
* a stage's delays depend on the MIM behind the next resistor and on the
* drivers before it on its rail. Line 0 carries the drawn section. Each line
* ends in a dummy stage. The model bench runs this deck once a corner without
* mismatch, for every class's mean, and under eight fixed characterisation
* seeds, for the sigma of each group of classes.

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
* of the deciding one.
vstartsrc startsrc 0 pwl(0 {vdd} 0.6n {vdd} 0.63n 0)
vstopsrc  stopsrc  0 pwl(0 {vdd} 1.7n {vdd} 1.73n 0)
vrbsrc    rbsrc    0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0)

xdrvrb rb rbsrc vdrv 0 sg13g2_inv_4
xdrvrl rl rb    vdrv 0 sg13g2_inv_16

* ==============================================================================
* Edge buffers and lines
* ==============================================================================

xpins1 start1 startsrc vdrv 0 sg13g2_inv_2
xpinp1 stop1  stopsrc  vdrv 0 sg13g2_inv_2
xbufs1 start1 rb f1l0s0 f1l1s0 f1l2s0 f1l3s0 f1l4s0 vdd 0 edge_buffer
xbufp1 stop1  rb f1l0p0 f1l1p0 f1l2p0 f1l3p0 f1l4p0 vdd 0 edge_buffer

* line 0
xrs1l0 f1l0vps rl vdd vdl_rail
xrp1l0 f1l0vpp rl vdd vdl_rail
xsec1 f1l0s0 f1l0p0 f1l0s8 f1l0p8 f1l0ts1 f1l0ts2 f1l0ts3 f1l0ts4 f1l0ts5 f1l0ts6 f1l0ts7 f1l0ts8
+ f1l0tr1 f1l0tr2 f1l0tr3 f1l0tr4 f1l0tr5 f1l0tr6 f1l0tr7 f1l0tr8 rl vdd 0 line40_section
x1l0n9 f1l0s8 f1l0p8 f1l0s9 f1l0p9 f1l0ts9 f1l0tr9 f1l0vps f1l0vpp rl vdd 0 vdl_stage capw={mim_l0_later}
x1l0n10 f1l0s9 f1l0p9 f1l0s10 f1l0p10 f1l0ts10 f1l0tr10 f1l0vps f1l0vpp rl vdd 0 vdl_stage capw={mim_l0_later}
x1l0n11 f1l0s10 f1l0p10 f1l0s11 f1l0p11 f1l0ts11 f1l0tr11 f1l0vps f1l0vpp rl vdd 0 vdl_stage capw={mim_l0_later}
x1l0n12 f1l0s11 f1l0p11 f1l0s12 f1l0p12 f1l0ts12 f1l0tr12 f1l0vps f1l0vpp rl vdd 0 vdl_stage capw={mim_l0_later}
x1l0n13 f1l0s12 f1l0p12 f1l0s13 f1l0p13 f1l0ts13 f1l0tr13 f1l0vps f1l0vpp rl vdd 0 vdl_stage capw={mim_l0_later}
x1l0n14 f1l0s13 f1l0p13 f1l0s14 f1l0p14 f1l0ts14 f1l0tr14 f1l0vps f1l0vpp rl vdd 0 vdl_stage capw={mim_l0_later}
x1l0n15 f1l0s14 f1l0p14 f1l0s15 f1l0p15 f1l0ts15 f1l0tr15 f1l0vps f1l0vpp rl vdd 0 vdl_stage capw={mim_l0_later}
x1l0n16 f1l0s15 f1l0p15 f1l0s16 f1l0p16 f1l0ts16 f1l0tr16 f1l0vps f1l0vpp rl vdd 0 vdl_stage capw={mim_l0_later}
x1l0d f1l0s16 f1l0p16 f1l0sd f1l0pd f1l0vps f1l0vpp rl vdd 0 vdl_dummy

* line 1
xrs1l1 f1l1vps rl vdd vdl_rail
xrp1l1 f1l1vpp rl vdd vdl_rail
x1l1n1 f1l1s0 f1l1p0 f1l1s1 f1l1p1 f1l1ts1 f1l1tr1 f1l1vps f1l1vpp rl vdd 0 vdl_stage capw={mim_l1_first}
x1l1n2 f1l1s1 f1l1p1 f1l1s2 f1l1p2 f1l1ts2 f1l1tr2 f1l1vps f1l1vpp rl vdd 0 vdl_stage capw={mim_l1_second}
x1l1n3 f1l1s2 f1l1p2 f1l1s3 f1l1p3 f1l1ts3 f1l1tr3 f1l1vps f1l1vpp rl vdd 0 vdl_stage capw={mim_l1_later}
x1l1n4 f1l1s3 f1l1p3 f1l1s4 f1l1p4 f1l1ts4 f1l1tr4 f1l1vps f1l1vpp rl vdd 0 vdl_stage capw={mim_l1_later}
x1l1n5 f1l1s4 f1l1p4 f1l1s5 f1l1p5 f1l1ts5 f1l1tr5 f1l1vps f1l1vpp rl vdd 0 vdl_stage capw={mim_l1_later}
x1l1n6 f1l1s5 f1l1p5 f1l1s6 f1l1p6 f1l1ts6 f1l1tr6 f1l1vps f1l1vpp rl vdd 0 vdl_stage capw={mim_l1_later}
x1l1n7 f1l1s6 f1l1p6 f1l1s7 f1l1p7 f1l1ts7 f1l1tr7 f1l1vps f1l1vpp rl vdd 0 vdl_stage capw={mim_l1_later}
x1l1n8 f1l1s7 f1l1p7 f1l1s8 f1l1p8 f1l1ts8 f1l1tr8 f1l1vps f1l1vpp rl vdd 0 vdl_stage capw={mim_l1_later}
x1l1d f1l1s8 f1l1p8 f1l1sd f1l1pd f1l1vps f1l1vpp rl vdd 0 vdl_dummy

* line 2
xrs1l2 f1l2vps rl vdd vdl_rail
xrp1l2 f1l2vpp rl vdd vdl_rail
x1l2n1 f1l2s0 f1l2p0 f1l2s1 f1l2p1 f1l2ts1 f1l2tr1 f1l2vps f1l2vpp rl vdd 0 vdl_stage capw={mim_l2_first}
x1l2n2 f1l2s1 f1l2p1 f1l2s2 f1l2p2 f1l2ts2 f1l2tr2 f1l2vps f1l2vpp rl vdd 0 vdl_stage capw={mim_l2_second}
x1l2n3 f1l2s2 f1l2p2 f1l2s3 f1l2p3 f1l2ts3 f1l2tr3 f1l2vps f1l2vpp rl vdd 0 vdl_stage capw={mim_l2_later}
x1l2n4 f1l2s3 f1l2p3 f1l2s4 f1l2p4 f1l2ts4 f1l2tr4 f1l2vps f1l2vpp rl vdd 0 vdl_stage capw={mim_l2_later}
x1l2d f1l2s4 f1l2p4 f1l2sd f1l2pd f1l2vps f1l2vpp rl vdd 0 vdl_dummy

* line 3
xrs1l3 f1l3vps rl vdd vdl_rail
xrp1l3 f1l3vpp rl vdd vdl_rail
x1l3n1 f1l3s0 f1l3p0 f1l3s1 f1l3p1 f1l3ts1 f1l3tr1 f1l3vps f1l3vpp rl vdd 0 vdl_stage capw={mim_l3_first} recw=1.5u recl={rec_long}
x1l3n2 f1l3s1 f1l3p1 f1l3s2 f1l3p2 f1l3ts2 f1l3tr2 f1l3vps f1l3vpp rl vdd 0 vdl_stage capw={mim_l3_second} recw=1.5u recl={rec_long}
x1l3d f1l3s2 f1l3p2 f1l3sd f1l3pd f1l3vps f1l3vpp rl vdd 0 vdl_dummy recw=1.5u recl={rec_long}

* line 4
xrs1l4 f1l4vps rl vdd vdl_rail
xrp1l4 f1l4vpp rl vdd vdl_rail
x1l4n1 f1l4s0 f1l4p0 f1l4s1 f1l4p1 f1l4ts1 f1l4tr1 f1l4vps f1l4vpp rl vdd 0 vdl_stage capw={mim_l4_first} recw=1.5u recl={rec_long}
x1l4d f1l4s1 f1l4p1 f1l4sd f1l4pd f1l4vps f1l4vpp rl vdd 0 vdl_dummy recw=1.5u recl={rec_long}

* ==============================================================================
* Run
* ==============================================================================

* saved vectors
.save v(vdd) v(start1) v(stop1) v(f1l0s0) v(f1l0p0) v(f1l1s0) v(f1l1p0) v(f1l2s0) v(f1l2p0)
+ v(f1l3s0) v(f1l3p0) v(f1l4s0) v(f1l4p0) v(xsec1.s1) v(xsec1.p1) v(xsec1.ys1) v(xsec1.xa1_sd)
+ v(xsec1.yp1) v(xsec1.xa1_rd) v(xsec1.s2) v(xsec1.p2) v(xsec1.ys2) v(xsec1.xa2_sd) v(xsec1.yp2)
+ v(xsec1.xa2_rd) v(xsec1.s3) v(xsec1.p3) v(xsec1.ys3) v(xsec1.xa3_sd) v(xsec1.yp3) v(xsec1.xa3_rd)
+ v(xsec1.s4) v(xsec1.p4) v(xsec1.ys4) v(xsec1.xa4_sd) v(xsec1.yp4) v(xsec1.xa4_rd) v(xsec1.s5)
+ v(xsec1.p5) v(xsec1.ys5) v(xsec1.xa5_sd) v(xsec1.yp5) v(xsec1.xa5_rd) v(xsec1.s6) v(xsec1.p6)
+ v(xsec1.ys6) v(xsec1.xa6_sd) v(xsec1.yp6) v(xsec1.xa6_rd) v(xsec1.s7) v(xsec1.p7) v(xsec1.ys7)
+ v(xsec1.xa7_sd) v(xsec1.yp7) v(xsec1.xa7_rd) v(f1l0s8) v(f1l0p8) v(xsec1.ys8) v(xsec1.xa8_sd)
+ v(xsec1.yp8) v(xsec1.xa8_rd) v(f1l0s9) v(f1l0p9) v(x1l0n9.ys) v(x1l0n9.xa.sd) v(x1l0n9.yp)
+ v(x1l0n9.xa.rd) v(f1l0s10) v(f1l0p10) v(x1l0n10.ys) v(x1l0n10.xa.sd) v(x1l0n10.yp)
+ v(x1l0n10.xa.rd) v(f1l0s11) v(f1l0p11) v(x1l0n11.ys) v(x1l0n11.xa.sd) v(x1l0n11.yp)
+ v(x1l0n11.xa.rd) v(f1l1s1) v(f1l1p1) v(x1l1n1.ys) v(x1l1n1.xa.sd) v(x1l1n1.yp) v(x1l1n1.xa.rd)
+ v(f1l1s2) v(f1l1p2) v(x1l1n2.ys) v(x1l1n2.xa.sd) v(x1l1n2.yp) v(x1l1n2.xa.rd) v(f1l1s3) v(f1l1p3)
+ v(x1l1n3.ys) v(x1l1n3.xa.sd) v(x1l1n3.yp) v(x1l1n3.xa.rd) v(f1l1s4) v(f1l1p4) v(x1l1n4.ys)
+ v(x1l1n4.xa.sd) v(x1l1n4.yp) v(x1l1n4.xa.rd) v(f1l2s1) v(f1l2p1) v(x1l2n1.ys) v(x1l2n1.xa.sd)
+ v(x1l2n1.yp) v(x1l2n1.xa.rd) v(f1l2s2) v(f1l2p2) v(x1l2n2.ys) v(x1l2n2.xa.sd) v(x1l2n2.yp)
+ v(x1l2n2.xa.rd) v(f1l2s3) v(f1l2p3) v(x1l2n3.ys) v(x1l2n3.xa.sd) v(x1l2n3.yp) v(x1l2n3.xa.rd)
+ v(f1l2s4) v(f1l2p4) v(x1l2n4.ys) v(x1l2n4.xa.sd) v(x1l2n4.yp) v(x1l2n4.xa.rd) v(f1l3s1) v(f1l3p1)
+ v(x1l3n1.ys) v(x1l3n1.xa.sd) v(x1l3n1.yp) v(x1l3n1.xa.rd) v(f1l3s2) v(f1l3p2) v(x1l3n2.ys)
+ v(x1l3n2.xa.sd) v(x1l3n2.yp) v(x1l3n2.xa.rd) v(f1l4s1) v(f1l4p1) v(x1l4n1.ys) v(x1l4n1.xa.sd)
+ v(x1l4n1.yp) v(x1l4n1.xa.rd)
+ v(f1l0s12) v(f1l0p12) v(x1l0n12.ys) v(x1l0n12.xa.sd) v(x1l0n12.yp) v(x1l0n12.xa.rd)
+ v(f1l0s13) v(f1l0p13) v(x1l0n13.ys) v(x1l0n13.xa.sd) v(x1l0n13.yp) v(x1l0n13.xa.rd)
+ v(f1l0s14) v(f1l0p14) v(x1l0n14.ys) v(x1l0n14.xa.sd) v(x1l0n14.yp) v(x1l0n14.xa.rd)
+ v(f1l0s15) v(f1l0p15) v(x1l0n15.ys) v(x1l0n15.xa.sd) v(x1l0n15.yp) v(x1l0n15.xa.rd)
+ v(f1l0s16) v(f1l0p16) v(x1l0n16.ys) v(x1l0n16.xa.sd) v(x1l0n16.yp) v(x1l0n16.xa.rd)
+ v(f1l1s5) v(f1l1p5) v(x1l1n5.ys) v(x1l1n5.xa.sd) v(x1l1n5.yp) v(x1l1n5.xa.rd)
+ v(f1l1s6) v(f1l1p6) v(x1l1n6.ys) v(x1l1n6.xa.sd) v(x1l1n6.yp) v(x1l1n6.xa.rd)
+ v(f1l1s7) v(f1l1p7) v(x1l1n7.ys) v(x1l1n7.xa.sd) v(x1l1n7.yp) v(x1l1n7.xa.rd)
+ v(f1l1s8) v(f1l1p8) v(x1l1n8.ys) v(x1l1n8.xa.sd) v(x1l1n8.yp) v(x1l1n8.xa.rd)

* level at which an edge has passed
.csparam edge_level = {0.9 * vdd}

.control
set num_threads=1

* The run ends once both edges have left stage 16 of line 0, the last stage
* that the model reads. The guard time is a corner of the STOP source, so it
* adds no breakpoint and every step up to the end is the one of the whole run.
stop when time > 1.7n when v(f1l0s16) > $&edge_level when v(x1l0n16.xa.sd) > $&edge_level when v(f1l0p16) > $&edge_level when v(x1l0n16.xa.rd) > $&edge_level
tran 10p 4.6n 0 100p
set filetype=binary
write waves.raw
.endc
.end
