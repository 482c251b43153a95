* ------------------------------------------------------------------------------
* vdl_line.spice     the five Vernier delay lines
* ------------------------------------------------------------------------------
*
* MIM sizes (square, w = l) are set on the thresholds at the arbiter latch
* inputs from the lines bench, centred between the corners. Each line has a
* first, a second and a later class of stage, and the model's stage deck sizes
* its stages from the same table. Stages 1 to 8 of line 0 are the drawn
* section, whose MIMs (2.850u, 4.405u, then 4.390u) are set in its schematic
* and layout.
*
* Lines 3 and 4 use a receiver of 8 x 1.5u/0.45u (recw, recl): on their
* slow MIM ramps the receiver's trip-point offset sets the stage sigma.
*
* Each segment's TAP feeds its arbiter, and OUT drives the next segment's
* resistor. Every line ends in one dummy stage, so its last stage drives the
* same resistor load as the others. The dummy MIM is the smallest one: the
* resistor hides it from the stage driver. RL clears every MIM node at once.

* ==============================================================================
* MIM sizes
* ==============================================================================

.param mim_l0_later  = 4.515u
.param mim_l1_first  = 4.485u  mim_l1_second = 6.680u  mim_l1_later = 6.545u
.param mim_l2_first  = 6.675u  mim_l2_second = 9.785u  mim_l2_later = 9.610u
.param mim_l3_first  = 10.430u mim_l3_second = 15.325u
.param mim_l4_first  = 15.555u

* receiver length of lines 3 and 4
.param rec_long = 0.45u

* ==============================================================================
* Stage and dummy stage with their estimated wire loads
* ==============================================================================

* One stage of a line: start and stop segments and their arbiter. The wire
* loads sit here, not in the leaf cells, because the drawn section takes its
* own from extraction.
.subckt vdl_stage SIN PIN SOUT POUT TS TR VPS VPP RL VDD VSS capw=4.4u recw=1.5u recl=0.2u
xs SIN SOUT ys xs VPS RL VDD VSS segment_start capw={capw} capl={capw} recw={recw} recl={recl}
xp PIN POUT yp xp VPP RL VDD VSS segment_stop recw={recw} recl={recl}
xa ys yp TS TR VDD VSS arbiter

* MIM node, with the via stack and top plate of the MIM on the start side
xcxs xs   VSS cparasitic C=1.5f
xcxp xp   VSS cparasitic C=1.0f
xcys ys   VSS cparasitic C=1.0f
xcyp yp   VSS cparasitic C=1.0f
xcos SOUT VSS cparasitic C=1.0f
xcop POUT VSS cparasitic C=1.0f
xcts TS   VSS cparasitic C=3.0f
xctr TR   VSS cparasitic C=3.0f
.ends vdl_stage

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

* Dummy stage at the end of a line, with the smallest MIM, so that the last
* stage drives the same resistor load as the others.
.subckt vdl_dummy SIN PIN SOUT POUT VPS VPP RL VDD VSS recw=1.5u recl=0.2u
xs SIN SOUT ys xs VPS RL VDD VSS segment_start capw=1.14u capl=1.14u recw={recw} recl={recl}
xp PIN POUT yp xp VPP RL VDD VSS segment_stop recw={recw} recl={recl}
xcxs xs   VSS cparasitic C=1.5f
xcxp xp   VSS cparasitic C=1.0f
xcys ys   VSS cparasitic C=1.0f
xcyp yp   VSS cparasitic C=1.0f
xcos SOUT VSS cparasitic C=1.0f
xcop POUT VSS cparasitic C=1.0f
.ends vdl_dummy

* ==============================================================================
* Line 0  40 ps, 16 stages
* ==============================================================================

.subckt vdl_line0 SIN PIN
+ TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TS10 TS11 TS12 TS13 TS14 TS15 TS16
+ TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TR9 TR10 TR11 TR12 TR13 TR14 TR15 TR16
+ DONE RL VDD VSS

* stages 1 to 8, the drawn section
xsection SIN PIN s8 p8 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8
+ TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 RL VDD VSS line40_section

* stages 9 to 16
xrails vps RL VDD vdl_rail
xrailp vpp RL VDD vdl_rail

x9 s8 p8 s9 p9 TS9 TR9 vps vpp RL VDD VSS vdl_stage capw={mim_l0_later}
x10 s9 p9 s10 p10 TS10 TR10 vps vpp RL VDD VSS vdl_stage capw={mim_l0_later}
x11 s10 p10 s11 p11 TS11 TR11 vps vpp RL VDD VSS vdl_stage capw={mim_l0_later}
x12 s11 p11 s12 p12 TS12 TR12 vps vpp RL VDD VSS vdl_stage capw={mim_l0_later}
x13 s12 p12 s13 p13 TS13 TR13 vps vpp RL VDD VSS vdl_stage capw={mim_l0_later}
x14 s13 p13 s14 p14 TS14 TR14 vps vpp RL VDD VSS vdl_stage capw={mim_l0_later}
x15 s14 p14 s15 p15 TS15 TR15 vps vpp RL VDD VSS vdl_stage capw={mim_l0_later}
x16 s15 p15 s16 p16 TS16 TR16 vps vpp RL VDD VSS vdl_stage capw={mim_l0_later}

* dummy stage; its start output is DONE, the end of the start path
xd s16 p16 DONE pd vps vpp RL VDD VSS vdl_dummy
.ends vdl_line0

* ==============================================================================
* Line 1  80 ps, 8 stages
* ==============================================================================

.subckt vdl_line1 SIN PIN TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8
+ TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 RL VDD VSS

* rails of the start and stop drivers
xrails vps RL VDD vdl_rail
xrailp vpp RL VDD vdl_rail

x1 SIN PIN s1 p1 TS1 TR1 vps vpp RL VDD VSS vdl_stage capw={mim_l1_first}
x2 s1 p1 s2 p2 TS2 TR2 vps vpp RL VDD VSS vdl_stage capw={mim_l1_second}
x3 s2 p2 s3 p3 TS3 TR3 vps vpp RL VDD VSS vdl_stage capw={mim_l1_later}
x4 s3 p3 s4 p4 TS4 TR4 vps vpp RL VDD VSS vdl_stage capw={mim_l1_later}
x5 s4 p4 s5 p5 TS5 TR5 vps vpp RL VDD VSS vdl_stage capw={mim_l1_later}
x6 s5 p5 s6 p6 TS6 TR6 vps vpp RL VDD VSS vdl_stage capw={mim_l1_later}
x7 s6 p6 s7 p7 TS7 TR7 vps vpp RL VDD VSS vdl_stage capw={mim_l1_later}
x8 s7 p7 s8 p8 TS8 TR8 vps vpp RL VDD VSS vdl_stage capw={mim_l1_later}

* dummy stage
xd s8 p8 sd pd vps vpp RL VDD VSS vdl_dummy
.ends vdl_line1

* ==============================================================================
* Line 2  160 ps, 4 stages
* ==============================================================================

.subckt vdl_line2 SIN PIN TS1 TS2 TS3 TS4
+ TR1 TR2 TR3 TR4 RL VDD VSS

* rails of the start and stop drivers
xrails vps RL VDD vdl_rail
xrailp vpp RL VDD vdl_rail

x1 SIN PIN s1 p1 TS1 TR1 vps vpp RL VDD VSS vdl_stage capw={mim_l2_first}
x2 s1 p1 s2 p2 TS2 TR2 vps vpp RL VDD VSS vdl_stage capw={mim_l2_second}
x3 s2 p2 s3 p3 TS3 TR3 vps vpp RL VDD VSS vdl_stage capw={mim_l2_later}
x4 s3 p3 s4 p4 TS4 TR4 vps vpp RL VDD VSS vdl_stage capw={mim_l2_later}

* dummy stage
xd s4 p4 sd pd vps vpp RL VDD VSS vdl_dummy
.ends vdl_line2

* ==============================================================================
* Line 3  320 ps, 2 stages
* ==============================================================================

.subckt vdl_line3 SIN PIN TS1 TS2
+ TR1 TR2 RL VDD VSS

* rails of the start and stop drivers
xrails vps RL VDD vdl_rail
xrailp vpp RL VDD vdl_rail

x1 SIN PIN s1 p1 TS1 TR1 vps vpp RL VDD VSS vdl_stage capw={mim_l3_first} recw=1.5u recl={rec_long}
x2 s1 p1 s2 p2 TS2 TR2 vps vpp RL VDD VSS vdl_stage capw={mim_l3_second} recw=1.5u recl={rec_long}

* dummy stage
xd s2 p2 sd pd vps vpp RL VDD VSS vdl_dummy recw=1.5u recl={rec_long}
.ends vdl_line3

* ==============================================================================
* Line 4  640 ps, 1 stage
* ==============================================================================

.subckt vdl_line4 SIN PIN TS1
+ TR1 RL VDD VSS

* rails of the start and stop drivers
xrails vps RL VDD vdl_rail
xrailp vpp RL VDD vdl_rail

x1 SIN PIN s1 p1 TS1 TR1 vps vpp RL VDD VSS vdl_stage capw={mim_l4_first} recw=1.5u recl={rec_long}

* dummy stage
xd s1 p1 sd pd vps vpp RL VDD VSS vdl_dummy recw=1.5u recl={rec_long}
.ends vdl_line4
