* ------------------------------------------------------------------------------
* vdl_line.spice     the five Vernier lines on two stop lines
* ------------------------------------------------------------------------------
*
* Group A is stop line A (16 stop segments and a dummy) with the start lines
* 0, 1 and 2; group B is stop line B (2 stop segments and a dummy) with the
* start lines 3 and 4. Stop tap j of a group feeds the arbiter of stage j of
* every start line of the group that has a stage j, and carries dummy arbiter
* inputs up to the group's count (three in A, two in B), as every start tap
* does, so that the start and stop segments of a stage see equal loads.
*
* MIM sizes (square, w = l) were fitted on the lines bench's thresholds at the
* latch outputs, at the four corners and at ff, 1.08 and 1.32 V, 105 C
* (scripts/fit_mims.py), with the code width inside 13 to 32 ps and the
* section's later stages held above its stage-4 row at fast. Each
* line has a first, a second and a later class of stage, and the model's
* stage deck sizes its stages from the same table. Stages 1 to 8 of line 0 and of stop line A
* are the drawn section, whose MIMs are set in its schematic and layout.
*
* Lines 3 and 4 and stop line B use a receiver of 8 x 1.5u/0.45u (recw,
* recl): on their slow MIM ramps the receiver's trip-point offset sets the
* stage sigma.
*
* Each segment's TAP feeds its arbiters, and OUT drives the next segment's
* resistor. Every line ends in one dummy segment, so its last stage drives the
* same resistor load as the others. The dummy MIM is the smallest one: the
* resistor hides it from the stage driver. RL clears every MIM node at once.

* ==============================================================================
* MIM sizes
* ==============================================================================

.param mim_l0_later  = 4.520u
.param mim_l1_first  = 4.445u  mim_l1_second = 6.230u  mim_l1_later = 6.495u
.param mim_l2_first  = 6.495u  mim_l2_second = 9.715u  mim_l2_later = 9.560u
.param mim_l3_first  = 10.245u mim_l3_second = 15.405u
.param mim_l4_first  = 15.415u

* receiver length of lines 3 and 4
.param rec_long = 0.45u

* Tap wiring that the group levels and the model's decks share: a tap of
* group B with its two arbiter inputs, and a stop tap of the section outside
* it, with the wiring of the arbiter inputs of lines 1 and 2.
.param wire_tap_b       = 7.4f
.param wire_section_tap = 2.4f

* ==============================================================================
* Segments with their estimated wire loads
* ==============================================================================

* The wire loads sit here, not in the leaf cells, because the drawn section
* takes its own from extraction. Each is half its net's total in the first
* drawing's extraction (stage 4: MIM node 7.7 fF with the MIM's top plate and
* 6.3 fF without, OUT 8.9 fF, a tap with three arbiter inputs 17.2 fF, of
* which each input's own wiring is 2.4 fF). At half, chains of these segments
* matched that drawing's stop and start stage delays at typical within
* 0.4 ps; at the full totals they ran 12 ps a stage slower, because the
* coupling in the totals is partly to nets that move with them. The present
* drawing, with its rsil rows and wider drivers, gives 7.3, 5.9, 10.5 and
* 17.4 fF, and the resistor string's inner nodes 1.0 and 0.35 fF; at half
* those totals the schematic stop stages ran further from the drawn ones
* (design notes, note 2.37), so the estimates stay.

* start segment of group A: its arbiter and two dummy inputs on the tap
.subckt vdl_start_a SIN SOUT YP TS TR VP RL VDD VSS capw=4.4u recw=1.5u recl=0.2u
xs SIN SOUT ys xs VP RL VDD VSS segment_start capw={capw} capl={capw} recw={recw} recl={recl}
xa ys YP TS TR VDD VSS arbiter
xd1 ys VDD VSS arbiter_dummy
xd2 ys VDD VSS arbiter_dummy
xcxs xs   VSS cparasitic C=3.85f
xcys ys   VSS cparasitic C=8.6f
xcos SOUT VSS cparasitic C=4.45f
xcts TS   VSS cparasitic C=3.0f
xctr TR   VSS cparasitic C=3.0f
.ends vdl_start_a

* Start segment of lines 1 and 2 in stages 1 to 8, the column beside the drawn
* section. The column is not drawn; its wires are the start segment's above,
* as fixed capacitors like the section's extraction, so that a drawn stop tap
* and the start tap that it is compared with carry the same wiring model at
* every corner (design notes, note 2.31).
.subckt vdl_start_col SIN SOUT YP TS TR VP RL VDD VSS capw=4.4u recw=1.5u recl=0.2u
xs SIN SOUT ys xs VP RL VDD VSS segment_start capw={capw} capl={capw} recw={recw} recl={recl}
xa ys YP TS TR VDD VSS arbiter
xd1 ys VDD VSS arbiter_dummy
xd2 ys VDD VSS arbiter_dummy
cxs xs   VSS 3.85f
cys ys   VSS 8.6f
cos SOUT VSS 4.45f
cts TS   VSS 3.0f
ctr TR   VSS 3.0f
.ends vdl_start_col

* start segment of group B: its arbiter and one dummy input on the tap
.subckt vdl_start_b SIN SOUT YP TS TR VP RL VDD VSS capw=10u recw=1.5u recl=0.45u
xs SIN SOUT ys xs VP RL VDD VSS segment_start capw={capw} capl={capw} recw={recw} recl={recl}
xa ys YP TS TR VDD VSS arbiter
xd1 ys VDD VSS arbiter_dummy
xcxs xs   VSS cparasitic C=3.85f
xcys ys   VSS cparasitic C={wire_tap_b}
xcos SOUT VSS cparasitic C=4.45f
xcts TS   VSS cparasitic C=3.0f
xctr TR   VSS cparasitic C=3.0f
.ends vdl_start_b

* stop segment; its tap is a port to the arbiters of the group
.subckt vdl_stop PIN POUT YP VP RL VDD VSS recw=1.5u recl=0.2u tapc=8.6f
xp PIN POUT YP xp VP RL VDD VSS segment_stop recw={recw} recl={recl}
xcxp xp   VSS cparasitic C=3.15f
xcyp YP   VSS cparasitic C={tapc}
xcop POUT VSS cparasitic C=4.45f
.ends vdl_stop

* Dummy segments at the end of a line, so that its last stage drives the same
* resistor load as the others; the start one has the smallest MIM.
.subckt vdl_end_start SIN SOUT VP RL VDD VSS recw=1.5u recl=0.2u
xs SIN SOUT ys xs VP RL VDD VSS segment_start capw=1.14u capl=1.14u recw={recw} recl={recl}
xcxs xs   VSS cparasitic C=3.85f
xcys ys   VSS cparasitic C=5.0f
xcos SOUT VSS cparasitic C=4.45f
.ends vdl_end_start

.subckt vdl_end_stop PIN POUT VP RL VDD VSS recw=1.5u recl=0.2u
xp PIN POUT yp xp VP RL VDD VSS segment_stop recw={recw} recl={recl}
xcxp xp   VSS cparasitic C=3.15f
xcyp yp   VSS cparasitic C=5.0f
xcop POUT VSS cparasitic C=4.45f
.ends vdl_end_stop

* Load of a stop buffer output that drives no line: the first stop segment's
* resistor, receiver and driver, so that the stop buffer's internal nodes see
* the loads of the start buffer's. Nothing follows its driver, so it runs
* from the supply and needs no rail.
.subckt vdl_spare IN RL VDD VSS
xp IN out yp xp VDD RL VDD VSS segment_stop recw=1.5u recl=0.2u
xcxp xp   VSS cparasitic C=3.15f
xcyp yp   VSS cparasitic C=5.0f
xcop out  VSS cparasitic C=4.45f
.ends vdl_spare

* Switch of a line rail: RL opens it and every driver on the rail at once.
* The drivers of a line fire one after another, so 4 x 10u holds the rail
* within a few mV.
.subckt vdl_rail VP RL VDD
xm1 VP RL VDD VDD sg13_lv_pmos w=10u l=0.13u
xm2 VP RL VDD VDD sg13_lv_pmos w=10u l=0.13u
xm3 VP RL VDD VDD sg13_lv_pmos w=10u l=0.13u
xm4 VP RL VDD VDD sg13_lv_pmos w=10u l=0.13u
xcvp VP VDD cparasitic C=5f
.ends vdl_rail

* ==============================================================================
* Group A  stop line A with lines 0 (40 ps), 1 (80 ps) and 2 (160 ps)
* ==============================================================================

.subckt vdl_group_a SIN0 SIN1 SIN2 PIN
+ TS0_1 TS0_2 TS0_3 TS0_4 TS0_5 TS0_6 TS0_7 TS0_8 TS0_9 TS0_10 TS0_11 TS0_12 TS0_13 TS0_14 TS0_15 TS0_16
+ TR0_1 TR0_2 TR0_3 TR0_4 TR0_5 TR0_6 TR0_7 TR0_8 TR0_9 TR0_10 TR0_11 TR0_12 TR0_13 TR0_14 TR0_15 TR0_16
+ TS1_1 TS1_2 TS1_3 TS1_4 TS1_5 TS1_6 TS1_7 TS1_8
+ TR1_1 TR1_2 TR1_3 TR1_4 TR1_5 TR1_6 TR1_7 TR1_8
+ TS2_1 TS2_2 TS2_3 TS2_4
+ TR2_1 TR2_2 TR2_3 TR2_4
+ DONE RL VDD VSS

* stages 1 to 8 of line 0 and of stop line A, the drawn section; its stop
* taps leave as ports to the arbiters of lines 1 and 2
xsection SIN0 PIN s0_8 pa8
+ TS0_1 TS0_2 TS0_3 TS0_4 TS0_5 TS0_6 TS0_7 TS0_8
+ TR0_1 TR0_2 TR0_3 TR0_4 TR0_5 TR0_6 TR0_7 TR0_8
+ ypa1 ypa2 ypa3 ypa4 ypa5 ypa6 ypa7 ypa8 RL VDD VSS line40_section

* rails of stages 9 to 16 of line 0 and stop line A, and of lines 1 and 2
xrails0 vps0 RL VDD vdl_rail
xrailpa vpa  RL VDD vdl_rail
xrails1 vps1 RL VDD vdl_rail
xrails2 vps2 RL VDD vdl_rail

* stop line A, stages 9 to 16 and its dummy
xpa9 pa8 pa9 ypa9 vpa RL VDD VSS vdl_stop
xpa10 pa9 pa10 ypa10 vpa RL VDD VSS vdl_stop
xpa11 pa10 pa11 ypa11 vpa RL VDD VSS vdl_stop
xpa12 pa11 pa12 ypa12 vpa RL VDD VSS vdl_stop
xpa13 pa12 pa13 ypa13 vpa RL VDD VSS vdl_stop
xpa14 pa13 pa14 ypa14 vpa RL VDD VSS vdl_stop
xpa15 pa14 pa15 ypa15 vpa RL VDD VSS vdl_stop
xpa16 pa15 pa16 ypa16 vpa RL VDD VSS vdl_stop
xpad pa16 pad vpa RL VDD VSS vdl_end_stop

* line 0, stages 9 to 16; DONE, the end of the start path, leaves its dummy
x0_9 s0_8 s0_9 ypa9 TS0_9 TR0_9 vps0 RL VDD VSS vdl_start_a capw={mim_l0_later}
x0_10 s0_9 s0_10 ypa10 TS0_10 TR0_10 vps0 RL VDD VSS vdl_start_a capw={mim_l0_later}
x0_11 s0_10 s0_11 ypa11 TS0_11 TR0_11 vps0 RL VDD VSS vdl_start_a capw={mim_l0_later}
x0_12 s0_11 s0_12 ypa12 TS0_12 TR0_12 vps0 RL VDD VSS vdl_start_a capw={mim_l0_later}
x0_13 s0_12 s0_13 ypa13 TS0_13 TR0_13 vps0 RL VDD VSS vdl_start_a capw={mim_l0_later}
x0_14 s0_13 s0_14 ypa14 TS0_14 TR0_14 vps0 RL VDD VSS vdl_start_a capw={mim_l0_later}
x0_15 s0_14 s0_15 ypa15 TS0_15 TR0_15 vps0 RL VDD VSS vdl_start_a capw={mim_l0_later}
x0_16 s0_15 s0_16 ypa16 TS0_16 TR0_16 vps0 RL VDD VSS vdl_start_a capw={mim_l0_later}
x0_d s0_16 DONE vps0 RL VDD VSS vdl_end_start

* line 1
x1_1 SIN1 s1_1 ypa1 TS1_1 TR1_1 vps1 RL VDD VSS vdl_start_col capw={mim_l1_first}
x1_2 s1_1 s1_2 ypa2 TS1_2 TR1_2 vps1 RL VDD VSS vdl_start_col capw={mim_l1_second}
x1_3 s1_2 s1_3 ypa3 TS1_3 TR1_3 vps1 RL VDD VSS vdl_start_col capw={mim_l1_later}
x1_4 s1_3 s1_4 ypa4 TS1_4 TR1_4 vps1 RL VDD VSS vdl_start_col capw={mim_l1_later}
x1_5 s1_4 s1_5 ypa5 TS1_5 TR1_5 vps1 RL VDD VSS vdl_start_col capw={mim_l1_later}
x1_6 s1_5 s1_6 ypa6 TS1_6 TR1_6 vps1 RL VDD VSS vdl_start_col capw={mim_l1_later}
x1_7 s1_6 s1_7 ypa7 TS1_7 TR1_7 vps1 RL VDD VSS vdl_start_col capw={mim_l1_later}
x1_8 s1_7 s1_8 ypa8 TS1_8 TR1_8 vps1 RL VDD VSS vdl_start_col capw={mim_l1_later}
x1_d s1_8 s1_d vps1 RL VDD VSS vdl_end_start

* line 2
x2_1 SIN2 s2_1 ypa1 TS2_1 TR2_1 vps2 RL VDD VSS vdl_start_col capw={mim_l2_first}
x2_2 s2_1 s2_2 ypa2 TS2_2 TR2_2 vps2 RL VDD VSS vdl_start_col capw={mim_l2_second}
x2_3 s2_2 s2_3 ypa3 TS2_3 TR2_3 vps2 RL VDD VSS vdl_start_col capw={mim_l2_later}
x2_4 s2_3 s2_4 ypa4 TS2_4 TR2_4 vps2 RL VDD VSS vdl_start_col capw={mim_l2_later}
x2_d s2_4 s2_d vps2 RL VDD VSS vdl_end_start

* Stop taps 1 to 8 carry the wiring of the arbiter inputs of lines 1 and 2
* outside the section, fixed as the column's, and a dummy input where line 2 has no stage; taps 9
* to 16 carry two.
cypa1 ypa1 VSS {wire_section_tap}
cypa2 ypa2 VSS {wire_section_tap}
cypa3 ypa3 VSS {wire_section_tap}
cypa4 ypa4 VSS {wire_section_tap}
cypa5 ypa5 VSS {wire_section_tap}
cypa6 ypa6 VSS {wire_section_tap}
cypa7 ypa7 VSS {wire_section_tap}
cypa8 ypa8 VSS {wire_section_tap}
xdpa5 ypa5 VDD VSS arbiter_dummy
xdpa6 ypa6 VDD VSS arbiter_dummy
xdpa7 ypa7 VDD VSS arbiter_dummy
xdpa8 ypa8 VDD VSS arbiter_dummy
xdpa9a ypa9 VDD VSS arbiter_dummy
xdpa9b ypa9 VDD VSS arbiter_dummy
xdpa10a ypa10 VDD VSS arbiter_dummy
xdpa10b ypa10 VDD VSS arbiter_dummy
xdpa11a ypa11 VDD VSS arbiter_dummy
xdpa11b ypa11 VDD VSS arbiter_dummy
xdpa12a ypa12 VDD VSS arbiter_dummy
xdpa12b ypa12 VDD VSS arbiter_dummy
xdpa13a ypa13 VDD VSS arbiter_dummy
xdpa13b ypa13 VDD VSS arbiter_dummy
xdpa14a ypa14 VDD VSS arbiter_dummy
xdpa14b ypa14 VDD VSS arbiter_dummy
xdpa15a ypa15 VDD VSS arbiter_dummy
xdpa15b ypa15 VDD VSS arbiter_dummy
xdpa16a ypa16 VDD VSS arbiter_dummy
xdpa16b ypa16 VDD VSS arbiter_dummy
.ends vdl_group_a

* ==============================================================================
* Group B  stop line B with lines 3 (320 ps) and 4 (640 ps)
* ==============================================================================

.subckt vdl_group_b SIN3 SIN4 PIN TS3_1 TS3_2 TS4_1 TR3_1 TR3_2 TR4_1 RL VDD VSS

* rails of stop line B and of lines 3 and 4
xrailpb vpb  RL VDD vdl_rail
xrails3 vps3 RL VDD vdl_rail
xrails4 vps4 RL VDD vdl_rail

* stop line B
xpb1 PIN pb1 ypb1 vpb RL VDD VSS vdl_stop recl={rec_long} tapc={wire_tap_b}
xpb2 pb1 pb2 ypb2 vpb RL VDD VSS vdl_stop recl={rec_long} tapc={wire_tap_b}
xpbd pb2 pbd vpb RL VDD VSS vdl_end_stop recl={rec_long}

* line 3
x3_1 SIN3 s3_1 ypb1 TS3_1 TR3_1 vps3 RL VDD VSS vdl_start_b capw={mim_l3_first} recl={rec_long}
x3_2 s3_1 s3_2 ypb2 TS3_2 TR3_2 vps3 RL VDD VSS vdl_start_b capw={mim_l3_second} recl={rec_long}
x3_d s3_2 s3_d vps3 RL VDD VSS vdl_end_start recl={rec_long}

* line 4
x4_1 SIN4 s4_1 ypb1 TS4_1 TR4_1 vps4 RL VDD VSS vdl_start_b capw={mim_l4_first} recl={rec_long}
x4_d s4_1 s4_d vps4 RL VDD VSS vdl_end_start recl={rec_long}

* line 4 has no stage 2
xdpb2 ypb2 VDD VSS arbiter_dummy
.ends vdl_group_b
