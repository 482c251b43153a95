gadvin model section copies: more draws of line 0's first stage
* ------------------------------------------------------------------------------
* section_copies.sp     three sections for line 0's first stage
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/vdl_line.spice

* Line 0's first stage lives in the drawn section alone, so a sigma from the
* eight seeds would rest on eight draws. Three more sections hang on outputs
* of one start buffer, each output the same inverter with the same load as
* in the core, so each first stage sees the edge, the second stage and the
* tap loads that it has there. The other two outputs carry the first stages
* of lines 3 and 4. The model bench runs this deck without mismatch and
* under the characterisation seeds. Nothing else of the sections is read, so
* their stop inputs stay low and the run ends after their second stage.

* ==============================================================================
* Supplies, reset and launch
* ==============================================================================

* as in the stage deck
vmacro vdd  0 {vdd}
vdrv   vdrv 0 {vdd}
vstartsrc startsrc 0 pwl(0 {vdd} 0.6n {vdd} 0.63n 0)
vrbsrc    rbsrc    0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0)

xdrvrb rb rbsrc vdrv 0 sg13g2_inv_4
xdrvrl rl rb    vdrv 0 sg13g2_inv_16

* ==============================================================================
* Start buffer and sections
* ==============================================================================

xpinstart start startsrc vdrv 0 sg13g2_inv_2
xstartbuf start rb start_copy1 start_copy2 start_copy3 start_line3 start_line4 vdd 0 edge_buffer

xsection1 start_copy1 0 c1s8 c1p8
+ c1ts1 c1ts2 c1ts3 c1ts4 c1ts5 c1ts6 c1ts7 c1ts8
+ c1tr1 c1tr2 c1tr3 c1tr4 c1tr5 c1tr6 c1tr7 c1tr8
+ c1tp1 c1tp2 c1tp3 c1tp4 c1tp5 c1tp6 c1tp7 c1tp8 rl vdd 0 line40_section
xsection2 start_copy2 0 c2s8 c2p8
+ c2ts1 c2ts2 c2ts3 c2ts4 c2ts5 c2ts6 c2ts7 c2ts8
+ c2tr1 c2tr2 c2tr3 c2tr4 c2tr5 c2tr6 c2tr7 c2tr8
+ c2tp1 c2tp2 c2tp3 c2tp4 c2tp5 c2tp6 c2tp7 c2tp8 rl vdd 0 line40_section
xsection3 start_copy3 0 c3s8 c3p8
+ c3ts1 c3ts2 c3ts3 c3ts4 c3ts5 c3ts6 c3ts7 c3ts8
+ c3tr1 c3tr2 c3tr3 c3tr4 c3tr5 c3tr6 c3tr7 c3tr8
+ c3tp1 c3tp2 c3tp3 c3tp4 c3tp5 c3tp6 c3tp7 c3tp8 rl vdd 0 line40_section

* first stages of lines 3 and 4; their stop taps idle high
xrails3 vps3 rl vdd vdl_rail
xrails4 vps4 rl vdd vdl_rail
x3_1 start_line3 s3_1 vdd ts3_1 tr3_1 vps3 rl vdd 0 vdl_start_b capw={mim_l3_first} recl={rec_long}
x3_d s3_1 s3_d vps3 rl vdd 0 vdl_end_start recl={rec_long}
x4_1 start_line4 s4_1 vdd ts4_1 tr4_1 vps4 rl vdd 0 vdl_start_b capw={mim_l4_first} recl={rec_long}
x4_d s4_1 s4_d vps4 rl vdd 0 vdl_end_start recl={rec_long}

* ==============================================================================
* Run
* ==============================================================================

.save v(vdd) v(start) v(start_copy1) v(start_copy2) v(start_copy3) v(start_line3) v(start_line4)
+ v(xsection1.ys1) v(xsection1.s1) v(xsection1.xa1.q) v(xsection1.xa1_q) v(xsection2.ys1)
+ v(xsection2.s1) v(xsection2.xa1.q) v(xsection2.xa1_q) v(xsection3.ys1) v(xsection3.s1)
+ v(xsection3.xa1.q) v(xsection3.xa1_q) v(xsection1.s2) v(xsection2.s2) v(xsection3.s2)

.csparam edge_level = {0.9 * vdd}

.control
set num_threads=1

* The run ends once every section's second stage has passed the edge on.
stop when time > 0.6n when v(xsection1.s2) > $&edge_level when v(xsection2.s2) > $&edge_level when v(xsection3.s2) > $&edge_level
tran 10p 4.6n 0 100p
set filetype=binary
write waves.raw
.endc
.end
