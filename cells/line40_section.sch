v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line40_section  stages 1 to 8 of the 40 ps line} -200 -560 0 0 0.4 0.4 {}
T {stage 1 at half resolution (20 ps), stages 2 to 8 at 40 ps;
stage 2 takes a larger MIM, because the faster edge
of stage 1 speeds its start inverters} -200 -500 0 0 0.2 0.2 {}
T {end dummies: inputs tied low, outputs open,
so the drawn array has equal neighbours at both ends} -200 500 0 0 0.2 0.2 {}
C {segment_start.sym} -200 -300 0 0 {name=xds0 capw=2.315u capl=2.315u}
C {lab_pin.sym} -280 -300 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -120 -300 0 0 {name=l2 lab=ds0}
C {lab_pin.sym} -200 -360 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -200 -240 0 0 {name=l4 lab=VSS}
C {segment_stop.sym} -200 300 0 0 {name=xdp0}
C {lab_pin.sym} -280 300 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -120 300 0 0 {name=l6 lab=dp0}
C {lab_pin.sym} -200 240 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -200 360 0 0 {name=l8 lab=VSS}
C {segment_start.sym} 300 -300 0 0 {name=xs1 capw=1.57u capl=1.57u}
C {lab_pin.sym} 220 -300 0 0 {name=l9 lab=SIN}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 300 -360 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 300 -240 0 0 {name=l12 lab=VSS}
C {segment_stop.sym} 300 300 0 0 {name=xp1}
C {lab_pin.sym} 220 300 0 0 {name=l13 lab=PIN}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 300 240 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 300 360 0 0 {name=l16 lab=VSS}
C {arbiter.sym} 450 0 0 0 {name=xa1}
C {lab_pin.sym} 370 -20 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 370 20 0 0 {name=l18 lab=p1}
C {lab_pin.sym} 530 -20 0 0 {name=l19 lab=TS1}
C {lab_pin.sym} 530 20 0 0 {name=l20 lab=TR1}
C {lab_pin.sym} 450 -60 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 450 60 0 0 {name=l22 lab=VSS}
C {segment_start.sym} 600 -300 0 0 {name=xs2 capw=2.305u capl=2.305u}
C {lab_pin.sym} 520 -300 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 680 -300 0 0 {name=l24 lab=s2}
C {lab_pin.sym} 600 -360 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 600 -240 0 0 {name=l26 lab=VSS}
C {segment_stop.sym} 600 300 0 0 {name=xp2}
C {lab_pin.sym} 520 300 0 0 {name=l27 lab=p1}
C {lab_pin.sym} 680 300 0 0 {name=l28 lab=p2}
C {lab_pin.sym} 600 240 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 600 360 0 0 {name=l30 lab=VSS}
C {arbiter.sym} 750 0 0 0 {name=xa2}
C {lab_pin.sym} 670 -20 0 0 {name=l31 lab=s2}
C {lab_pin.sym} 670 20 0 0 {name=l32 lab=p2}
C {lab_pin.sym} 830 -20 0 0 {name=l33 lab=TS2}
C {lab_pin.sym} 830 20 0 0 {name=l34 lab=TR2}
C {lab_pin.sym} 750 -60 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 750 60 0 0 {name=l36 lab=VSS}
C {segment_start.sym} 900 -300 0 0 {name=xs3 capw=2.315u capl=2.315u}
C {lab_pin.sym} 820 -300 0 0 {name=l37 lab=s2}
C {lab_pin.sym} 980 -300 0 0 {name=l38 lab=s3}
C {lab_pin.sym} 900 -360 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 900 -240 0 0 {name=l40 lab=VSS}
C {segment_stop.sym} 900 300 0 0 {name=xp3}
C {lab_pin.sym} 820 300 0 0 {name=l41 lab=p2}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=p3}
C {lab_pin.sym} 900 240 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 900 360 0 0 {name=l44 lab=VSS}
C {arbiter.sym} 1050 0 0 0 {name=xa3}
C {lab_pin.sym} 970 -20 0 0 {name=l45 lab=s3}
C {lab_pin.sym} 970 20 0 0 {name=l46 lab=p3}
C {lab_pin.sym} 1130 -20 0 0 {name=l47 lab=TS3}
C {lab_pin.sym} 1130 20 0 0 {name=l48 lab=TR3}
C {lab_pin.sym} 1050 -60 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1050 60 0 0 {name=l50 lab=VSS}
C {segment_start.sym} 1200 -300 0 0 {name=xs4 capw=2.315u capl=2.315u}
C {lab_pin.sym} 1120 -300 0 0 {name=l51 lab=s3}
C {lab_pin.sym} 1280 -300 0 0 {name=l52 lab=s4}
C {lab_pin.sym} 1200 -360 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1200 -240 0 0 {name=l54 lab=VSS}
C {segment_stop.sym} 1200 300 0 0 {name=xp4}
C {lab_pin.sym} 1120 300 0 0 {name=l55 lab=p3}
C {lab_pin.sym} 1280 300 0 0 {name=l56 lab=p4}
C {lab_pin.sym} 1200 240 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1200 360 0 0 {name=l58 lab=VSS}
C {arbiter.sym} 1350 0 0 0 {name=xa4}
C {lab_pin.sym} 1270 -20 0 0 {name=l59 lab=s4}
C {lab_pin.sym} 1270 20 0 0 {name=l60 lab=p4}
C {lab_pin.sym} 1430 -20 0 0 {name=l61 lab=TS4}
C {lab_pin.sym} 1430 20 0 0 {name=l62 lab=TR4}
C {lab_pin.sym} 1350 -60 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1350 60 0 0 {name=l64 lab=VSS}
C {segment_start.sym} 1500 -300 0 0 {name=xs5 capw=2.315u capl=2.315u}
C {lab_pin.sym} 1420 -300 0 0 {name=l65 lab=s4}
C {lab_pin.sym} 1580 -300 0 0 {name=l66 lab=s5}
C {lab_pin.sym} 1500 -360 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1500 -240 0 0 {name=l68 lab=VSS}
C {segment_stop.sym} 1500 300 0 0 {name=xp5}
C {lab_pin.sym} 1420 300 0 0 {name=l69 lab=p4}
C {lab_pin.sym} 1580 300 0 0 {name=l70 lab=p5}
C {lab_pin.sym} 1500 240 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1500 360 0 0 {name=l72 lab=VSS}
C {arbiter.sym} 1650 0 0 0 {name=xa5}
C {lab_pin.sym} 1570 -20 0 0 {name=l73 lab=s5}
C {lab_pin.sym} 1570 20 0 0 {name=l74 lab=p5}
C {lab_pin.sym} 1730 -20 0 0 {name=l75 lab=TS5}
C {lab_pin.sym} 1730 20 0 0 {name=l76 lab=TR5}
C {lab_pin.sym} 1650 -60 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1650 60 0 0 {name=l78 lab=VSS}
C {segment_start.sym} 1800 -300 0 0 {name=xs6 capw=2.315u capl=2.315u}
C {lab_pin.sym} 1720 -300 0 0 {name=l79 lab=s5}
C {lab_pin.sym} 1880 -300 0 0 {name=l80 lab=s6}
C {lab_pin.sym} 1800 -360 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1800 -240 0 0 {name=l82 lab=VSS}
C {segment_stop.sym} 1800 300 0 0 {name=xp6}
C {lab_pin.sym} 1720 300 0 0 {name=l83 lab=p5}
C {lab_pin.sym} 1880 300 0 0 {name=l84 lab=p6}
C {lab_pin.sym} 1800 240 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1800 360 0 0 {name=l86 lab=VSS}
C {arbiter.sym} 1950 0 0 0 {name=xa6}
C {lab_pin.sym} 1870 -20 0 0 {name=l87 lab=s6}
C {lab_pin.sym} 1870 20 0 0 {name=l88 lab=p6}
C {lab_pin.sym} 2030 -20 0 0 {name=l89 lab=TS6}
C {lab_pin.sym} 2030 20 0 0 {name=l90 lab=TR6}
C {lab_pin.sym} 1950 -60 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1950 60 0 0 {name=l92 lab=VSS}
C {segment_start.sym} 2100 -300 0 0 {name=xs7 capw=2.315u capl=2.315u}
C {lab_pin.sym} 2020 -300 0 0 {name=l93 lab=s6}
C {lab_pin.sym} 2180 -300 0 0 {name=l94 lab=s7}
C {lab_pin.sym} 2100 -360 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2100 -240 0 0 {name=l96 lab=VSS}
C {segment_stop.sym} 2100 300 0 0 {name=xp7}
C {lab_pin.sym} 2020 300 0 0 {name=l97 lab=p6}
C {lab_pin.sym} 2180 300 0 0 {name=l98 lab=p7}
C {lab_pin.sym} 2100 240 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 2100 360 0 0 {name=l100 lab=VSS}
C {arbiter.sym} 2250 0 0 0 {name=xa7}
C {lab_pin.sym} 2170 -20 0 0 {name=l101 lab=s7}
C {lab_pin.sym} 2170 20 0 0 {name=l102 lab=p7}
C {lab_pin.sym} 2330 -20 0 0 {name=l103 lab=TS7}
C {lab_pin.sym} 2330 20 0 0 {name=l104 lab=TR7}
C {lab_pin.sym} 2250 -60 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2250 60 0 0 {name=l106 lab=VSS}
C {segment_start.sym} 2400 -300 0 0 {name=xs8 capw=2.315u capl=2.315u}
C {lab_pin.sym} 2320 -300 0 0 {name=l107 lab=s7}
C {lab_pin.sym} 2480 -300 0 0 {name=l108 lab=SOUT}
C {lab_pin.sym} 2400 -360 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 2400 -240 0 0 {name=l110 lab=VSS}
C {segment_stop.sym} 2400 300 0 0 {name=xp8}
C {lab_pin.sym} 2320 300 0 0 {name=l111 lab=p7}
C {lab_pin.sym} 2480 300 0 0 {name=l112 lab=POUT}
C {lab_pin.sym} 2400 240 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2400 360 0 0 {name=l114 lab=VSS}
C {arbiter.sym} 2550 0 0 0 {name=xa8}
C {lab_pin.sym} 2470 -20 0 0 {name=l115 lab=SOUT}
C {lab_pin.sym} 2470 20 0 0 {name=l116 lab=POUT}
C {lab_pin.sym} 2630 -20 0 0 {name=l117 lab=TS8}
C {lab_pin.sym} 2630 20 0 0 {name=l118 lab=TR8}
C {lab_pin.sym} 2550 -60 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 2550 60 0 0 {name=l120 lab=VSS}
C {segment_start.sym} 2900 -300 0 0 {name=xds9 capw=2.315u capl=2.315u}
C {lab_pin.sym} 2820 -300 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 2980 -300 0 0 {name=l122 lab=ds9}
C {lab_pin.sym} 2900 -360 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 2900 -240 0 0 {name=l124 lab=VSS}
C {segment_stop.sym} 2900 300 0 0 {name=xdp9}
C {lab_pin.sym} 2820 300 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2980 300 0 0 {name=l126 lab=dp9}
C {lab_pin.sym} 2900 240 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2900 360 0 0 {name=l128 lab=VSS}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=SIN}
C {ipin.sym} -280 -700 0 0 {name=p2 lab=PIN}
C {opin.sym} -160 -700 0 0 {name=p3 lab=SOUT}
C {opin.sym} -40 -700 0 0 {name=p4 lab=POUT}
C {opin.sym} 80 -700 0 0 {name=p5 lab=TS1}
C {opin.sym} 200 -700 0 0 {name=p6 lab=TS2}
C {opin.sym} 320 -700 0 0 {name=p7 lab=TS3}
C {opin.sym} 440 -700 0 0 {name=p8 lab=TS4}
C {opin.sym} 560 -700 0 0 {name=p9 lab=TS5}
C {opin.sym} 680 -700 0 0 {name=p10 lab=TS6}
C {opin.sym} -400 -740 0 0 {name=p11 lab=TS7}
C {opin.sym} -280 -740 0 0 {name=p12 lab=TS8}
C {opin.sym} -160 -740 0 0 {name=p13 lab=TR1}
C {opin.sym} -40 -740 0 0 {name=p14 lab=TR2}
C {opin.sym} 80 -740 0 0 {name=p15 lab=TR3}
C {opin.sym} 200 -740 0 0 {name=p16 lab=TR4}
C {opin.sym} 320 -740 0 0 {name=p17 lab=TR5}
C {opin.sym} 440 -740 0 0 {name=p18 lab=TR6}
C {opin.sym} 560 -740 0 0 {name=p19 lab=TR7}
C {opin.sym} 680 -740 0 0 {name=p20 lab=TR8}
C {iopin.sym} -400 -780 0 0 {name=p21 lab=VDD}
C {iopin.sym} -280 -780 0 0 {name=p22 lab=VSS}
