* ------------------------------------------------------------------------------
* vdl_line.spice     the five Vernier delay lines
* ------------------------------------------------------------------------------
*
* MIM sizes (square, w = l), for a code width of 19.9 ps at typical. They
* are set on the thresholds at the arbiter latch inputs: a start segment's
* output edge is slower than a stop segment's, and the arbiter's input
* inverter turns that into a skew of up to 10% of the stage delta. The second
* stage of each line differs from the later ones, because the sharper edge out
* of the smaller first stage speeds its start inverters.
*
*   line   stage 1    stage 2    later
*   0      1.57u      2.305u     2.315u
*   1      2.365u     3.46u      3.455u
*   2      3.515u     5.2u       5.175u
*   3      5.235u     7.795u
*   4      7.83u
*
* Every line ends in one dummy stage, so its last stage sees the same load as
* the others. The dummy MIM is the smallest one: the resistor hides it from the
* stage input.

* ==============================================================================
* Line 0  40 ps, 16 stages
* ==============================================================================

.subckt vdl_line0 SIN PIN
+ TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TS10 TS11 TS12 TS13 TS14 TS15 TS16
+ TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TR9 TR10 TR11 TR12 TR13 TR14 TR15 TR16
+ DONE VDD VSS

* stages 1 to 8, the drawn section
xsection SIN PIN s8 p8 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8
+ TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 VDD VSS line40_section

* stages 9 to 16
xs9  s8  s9  VDD VSS segment_start capw=2.315u capl=2.315u
xp9  p8  p9  VDD VSS segment_stop
xa9  s9  p9  TS9  TR9  VDD VSS arbiter
xs10 s9  s10 VDD VSS segment_start capw=2.315u capl=2.315u
xp10 p9  p10 VDD VSS segment_stop
xa10 s10 p10 TS10 TR10 VDD VSS arbiter
xs11 s10 s11 VDD VSS segment_start capw=2.315u capl=2.315u
xp11 p10 p11 VDD VSS segment_stop
xa11 s11 p11 TS11 TR11 VDD VSS arbiter
xs12 s11 s12 VDD VSS segment_start capw=2.315u capl=2.315u
xp12 p11 p12 VDD VSS segment_stop
xa12 s12 p12 TS12 TR12 VDD VSS arbiter
xs13 s12 s13 VDD VSS segment_start capw=2.315u capl=2.315u
xp13 p12 p13 VDD VSS segment_stop
xa13 s13 p13 TS13 TR13 VDD VSS arbiter
xs14 s13 s14 VDD VSS segment_start capw=2.315u capl=2.315u
xp14 p13 p14 VDD VSS segment_stop
xa14 s14 p14 TS14 TR14 VDD VSS arbiter
xs15 s14 s15 VDD VSS segment_start capw=2.315u capl=2.315u
xp15 p14 p15 VDD VSS segment_stop
xa15 s15 p15 TS15 TR15 VDD VSS arbiter
xs16 s15 s16 VDD VSS segment_start capw=2.315u capl=2.315u
xp16 p15 p16 VDD VSS segment_stop
xa16 s16 p16 TS16 TR16 VDD VSS arbiter

* dummy stage; its start output is DONE, the end of the start path
xsd s16 DONE VDD VSS segment_start capw=1.14u capl=1.14u
xpd p16 pd   VDD VSS segment_stop
.ends vdl_line0

* ==============================================================================
* Line 1  80 ps, 8 stages
* ==============================================================================

.subckt vdl_line1 SIN PIN TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8
+ TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 VDD VSS
xs1 SIN s1 VDD VSS segment_start capw=2.365u capl=2.365u
xp1 PIN p1 VDD VSS segment_stop
xa1 s1  p1 TS1 TR1 VDD VSS arbiter
xs2 s1  s2 VDD VSS segment_start capw=3.46u capl=3.46u
xp2 p1  p2 VDD VSS segment_stop
xa2 s2  p2 TS2 TR2 VDD VSS arbiter
xs3 s2  s3 VDD VSS segment_start capw=3.455u capl=3.455u
xp3 p2  p3 VDD VSS segment_stop
xa3 s3  p3 TS3 TR3 VDD VSS arbiter
xs4 s3  s4 VDD VSS segment_start capw=3.455u capl=3.455u
xp4 p3  p4 VDD VSS segment_stop
xa4 s4  p4 TS4 TR4 VDD VSS arbiter
xs5 s4  s5 VDD VSS segment_start capw=3.455u capl=3.455u
xp5 p4  p5 VDD VSS segment_stop
xa5 s5  p5 TS5 TR5 VDD VSS arbiter
xs6 s5  s6 VDD VSS segment_start capw=3.455u capl=3.455u
xp6 p5  p6 VDD VSS segment_stop
xa6 s6  p6 TS6 TR6 VDD VSS arbiter
xs7 s6  s7 VDD VSS segment_start capw=3.455u capl=3.455u
xp7 p6  p7 VDD VSS segment_stop
xa7 s7  p7 TS7 TR7 VDD VSS arbiter
xs8 s7  s8 VDD VSS segment_start capw=3.455u capl=3.455u
xp8 p7  p8 VDD VSS segment_stop
xa8 s8  p8 TS8 TR8 VDD VSS arbiter

* dummy stage
xsd s8 sd VDD VSS segment_start capw=1.14u capl=1.14u
xpd p8 pd VDD VSS segment_stop
.ends vdl_line1

* ==============================================================================
* Line 2  160 ps, 4 stages
* ==============================================================================

.subckt vdl_line2 SIN PIN TS1 TS2 TS3 TS4 TR1 TR2 TR3 TR4 VDD VSS
xs1 SIN s1 VDD VSS segment_start capw=3.515u capl=3.515u
xp1 PIN p1 VDD VSS segment_stop
xa1 s1  p1 TS1 TR1 VDD VSS arbiter
xs2 s1  s2 VDD VSS segment_start capw=5.2u capl=5.2u
xp2 p1  p2 VDD VSS segment_stop
xa2 s2  p2 TS2 TR2 VDD VSS arbiter
xs3 s2  s3 VDD VSS segment_start capw=5.175u capl=5.175u
xp3 p2  p3 VDD VSS segment_stop
xa3 s3  p3 TS3 TR3 VDD VSS arbiter
xs4 s3  s4 VDD VSS segment_start capw=5.175u capl=5.175u
xp4 p3  p4 VDD VSS segment_stop
xa4 s4  p4 TS4 TR4 VDD VSS arbiter

* dummy stage
xsd s4 sd VDD VSS segment_start capw=1.14u capl=1.14u
xpd p4 pd VDD VSS segment_stop
.ends vdl_line2

* ==============================================================================
* Line 3  320 ps, 2 stages
* ==============================================================================

.subckt vdl_line3 SIN PIN TS1 TS2 TR1 TR2 VDD VSS
xs1 SIN s1 VDD VSS segment_start capw=5.235u capl=5.235u
xp1 PIN p1 VDD VSS segment_stop
xa1 s1  p1 TS1 TR1 VDD VSS arbiter
xs2 s1  s2 VDD VSS segment_start capw=7.795u capl=7.795u
xp2 p1  p2 VDD VSS segment_stop
xa2 s2  p2 TS2 TR2 VDD VSS arbiter

* dummy stage
xsd s2 sd VDD VSS segment_start capw=1.14u capl=1.14u
xpd p2 pd VDD VSS segment_stop
.ends vdl_line3

* ==============================================================================
* Line 4  640 ps, 1 stage
* ==============================================================================

.subckt vdl_line4 SIN PIN TS1 TR1 VDD VSS
xs1 SIN s1 VDD VSS segment_start capw=7.83u capl=7.83u
xp1 PIN p1 VDD VSS segment_stop
xa1 s1  p1 TS1 TR1 VDD VSS arbiter

* dummy stage
xsd s1 sd VDD VSS segment_start capw=1.14u capl=1.14u
xpd p1 pd VDD VSS segment_stop
.ends vdl_line4
