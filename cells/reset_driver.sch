v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset_driver  capture clock and line reset pulse} -440 -460 0 0 0.4 0.4 {}
T {CLKB inverter
6u/3u: six flop clock
pins and 10 fF of wire} -440 -340 0 0 0.2 0.2 {}
T {early delay
R1 2.7 kohm into C1 75 fF:
RB falls 360 ps after
CLKB at the fast corner,
the hold margin of the flops} -240 -340 0 0 0.2 0.2 {}
T {M5 recharges C1
while CLKB is low} 60 -240 0 0 0.2 0.2 {}
T {D1 receiver, p/n 2u/1u
threshold near VDD/2
at every corner} 240 -340 0 0 0.2 0.2 {}
T {late delay
R2 27 kohm into C2 75 fF.
RB rises when it ends:
width 1.6 to 2.4 ns} 440 -340 0 0 0.2 0.2 {}
T {M10 recharges C2
while CLKB is low} 740 -240 0 0 0.2 0.2 {}
T {D2B receiver, p/n 1u/2u
its threshold rises at
the slow corners and
trims the RC spread} 920 -340 0 0 0.2 0.2 {}
T {restores
polarity} 1120 -240 0 0 0.2 0.2 {}
T {pulse gate
P = !(D1 D2B CLKB)
CLKB closes it before
the delays recover, to
avoid an RB glitch when
CLK rises} 1320 -340 0 0 0.2 0.2 {}
T {RST override
RBN = !(P RSTB HOLDB)
RB low while RST is
high or HOLD is set} 1660 -340 0 0 0.2 0.2 {}
T {RB driver 8u/4u
two edge buffer RB
pins and 10 fF wire} 1900 -240 0 0 0.2 0.2 {}
T {RSTB inverter
3u/1.5u: six flop
resets, 10 fF wire} 2100 -340 0 0 0.2 0.2 {}
T {wire loads, CLKB, RB and RSTB run to the flops and the edge buffers} -440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -80 0 0 {name=M1 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 40 0 0 {name=M2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -80 0 0 {name=M3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -40 -20 0 0 {name=R1 w=0.5e-6 l=5.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -40 160 0 0 {name=C1 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -80 0 0 {name=M6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 40 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -80 0 0 {name=M8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 40 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 -20 0 0 {name=R2 w=0.5e-6 l=53.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 640 160 0 0 {name=C2 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -80 0 0 {name=M10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -80 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 40 0 0 {name=M12 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -80 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 40 0 0 {name=M14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -80 0 0 {name=M15 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -80 0 0 {name=M16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -80 0 0 {name=M17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 40 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 140 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 240 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -80 0 0 {name=M21 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=M22 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 40 0 0 {name=M23 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 140 0 0 {name=M24 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -80 0 0 {name=M25 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 40 0 0 {name=M26 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -80 0 0 {name=M27 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 40 0 0 {name=M28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -400 460 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -240 460 0 0 {name=C4 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -80 460 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 460 0 0 {name=C6 model=cparasitic C=1.0f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 460 0 0 {name=C7 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 460 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 460 0 0 {name=C9 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 460 0 0 {name=C10 model=cparasitic C=1.0f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 880 460 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 460 0 0 {name=C12 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1200 460 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1360 460 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -420 -80 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -380 -110 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -380 -80 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -50 0 0 {name=l4 lab=CLKB}
C {lab_pin.sym} -420 40 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} -380 10 0 0 {name=l6 lab=CLKB}
C {lab_pin.sym} -380 40 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 70 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -220 -80 0 0 {name=l9 lab=CLKB}
C {lab_pin.sym} -180 -110 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -180 -80 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -180 -50 0 0 {name=l12 lab=NA}
C {lab_pin.sym} -220 40 0 0 {name=l13 lab=CLKB}
C {lab_pin.sym} -180 10 0 0 {name=l14 lab=NA}
C {lab_pin.sym} -180 40 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -180 70 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -40 -50 0 0 {name=l17 lab=NA}
C {lab_pin.sym} -40 10 0 0 {name=l18 lab=NAX}
C {lab_pin.sym} -40 130 0 0 {name=l19 lab=NAX}
C {lab_pin.sym} -40 190 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 80 -80 0 0 {name=l21 lab=CLKB}
C {lab_pin.sym} 120 -110 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 120 -80 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 120 -50 0 0 {name=l24 lab=NAX}
C {lab_pin.sym} 260 -80 0 0 {name=l25 lab=NAX}
C {lab_pin.sym} 300 -110 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 300 -80 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 300 -50 0 0 {name=l28 lab=D1}
C {lab_pin.sym} 260 40 0 0 {name=l29 lab=NAX}
C {lab_pin.sym} 300 10 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 300 40 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 300 70 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 460 -80 0 0 {name=l33 lab=CLKB}
C {lab_pin.sym} 500 -110 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 500 -80 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 500 -50 0 0 {name=l36 lab=NB}
C {lab_pin.sym} 460 40 0 0 {name=l37 lab=CLKB}
C {lab_pin.sym} 500 10 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 500 40 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 500 70 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 640 -50 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 640 10 0 0 {name=l42 lab=NBX}
C {lab_pin.sym} 640 130 0 0 {name=l43 lab=NBX}
C {lab_pin.sym} 640 190 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 760 -80 0 0 {name=l45 lab=CLKB}
C {lab_pin.sym} 800 -110 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 800 -80 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 800 -50 0 0 {name=l48 lab=NBX}
C {lab_pin.sym} 940 -80 0 0 {name=l49 lab=NBX}
C {lab_pin.sym} 980 -110 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 980 -80 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 980 -50 0 0 {name=l52 lab=NBA}
C {lab_pin.sym} 940 40 0 0 {name=l53 lab=NBX}
C {lab_pin.sym} 980 10 0 0 {name=l54 lab=NBA}
C {lab_pin.sym} 980 40 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 980 70 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1140 -80 0 0 {name=l57 lab=NBA}
C {lab_pin.sym} 1180 -110 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1180 -80 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1180 -50 0 0 {name=l60 lab=D2B}
C {lab_pin.sym} 1140 40 0 0 {name=l61 lab=NBA}
C {lab_pin.sym} 1180 10 0 0 {name=l62 lab=D2B}
C {lab_pin.sym} 1180 40 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1180 70 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1340 -80 0 0 {name=l65 lab=D1}
C {lab_pin.sym} 1380 -110 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1380 -80 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1380 -50 0 0 {name=l68 lab=P}
C {lab_pin.sym} 1440 -80 0 0 {name=l69 lab=D2B}
C {lab_pin.sym} 1480 -110 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1480 -80 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1480 -50 0 0 {name=l72 lab=P}
C {lab_pin.sym} 1540 -80 0 0 {name=l73 lab=CLKB}
C {lab_pin.sym} 1580 -110 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1580 -80 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1580 -50 0 0 {name=l76 lab=P}
C {lab_pin.sym} 1340 40 0 0 {name=l77 lab=D1}
C {lab_pin.sym} 1380 10 0 0 {name=l78 lab=P}
C {lab_pin.sym} 1380 40 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1380 70 0 0 {name=l80 lab=NP1}
C {lab_pin.sym} 1340 140 0 0 {name=l81 lab=D2B}
C {lab_pin.sym} 1380 110 0 0 {name=l82 lab=NP1}
C {lab_pin.sym} 1380 140 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1380 170 0 0 {name=l84 lab=NP2}
C {lab_pin.sym} 1340 240 0 0 {name=l85 lab=CLKB}
C {lab_pin.sym} 1380 210 0 0 {name=l86 lab=NP2}
C {lab_pin.sym} 1380 240 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1380 270 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1680 -80 0 0 {name=l89 lab=P}
C {lab_pin.sym} 1720 -110 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1720 -80 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1720 -50 0 0 {name=l92 lab=RBN}
C {lab_pin.sym} 1780 -80 0 0 {name=l93 lab=RSTB}
C {lab_pin.sym} 1820 -110 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1820 -80 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1820 -50 0 0 {name=l96 lab=RBN}
C {lab_pin.sym} 1680 40 0 0 {name=l97 lab=P}
C {lab_pin.sym} 1720 10 0 0 {name=l98 lab=RBN}
C {lab_pin.sym} 1720 40 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1720 70 0 0 {name=l100 lab=NR}
C {lab_pin.sym} 1680 140 0 0 {name=l101 lab=RSTB}
C {lab_pin.sym} 1720 110 0 0 {name=l102 lab=NR}
C {lab_pin.sym} 1720 140 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1720 170 0 0 {name=l104 lab=NR2}
C {lab_pin.sym} 1920 -80 0 0 {name=l105 lab=RBN}
C {lab_pin.sym} 1960 -110 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1960 -80 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1960 -50 0 0 {name=l108 lab=RB}
C {lab_pin.sym} 1920 40 0 0 {name=l109 lab=RBN}
C {lab_pin.sym} 1960 10 0 0 {name=l110 lab=RB}
C {lab_pin.sym} 1960 40 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1960 70 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 2120 -80 0 0 {name=l113 lab=RST}
C {lab_pin.sym} 2160 -110 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 2160 -80 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 2160 -50 0 0 {name=l116 lab=RSTB}
C {lab_pin.sym} 2120 40 0 0 {name=l117 lab=RST}
C {lab_pin.sym} 2160 10 0 0 {name=l118 lab=RSTB}
C {lab_pin.sym} 2160 40 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2160 70 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} -400 430 0 0 {name=l121 lab=CLKB}
C {lab_pin.sym} -400 490 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} -240 430 0 0 {name=l123 lab=NA}
C {lab_pin.sym} -240 490 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} -80 430 0 0 {name=l125 lab=NAX}
C {lab_pin.sym} -80 490 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 80 430 0 0 {name=l127 lab=D1}
C {lab_pin.sym} 80 490 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 240 430 0 0 {name=l129 lab=NB}
C {lab_pin.sym} 240 490 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 400 430 0 0 {name=l131 lab=NBX}
C {lab_pin.sym} 400 490 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 560 430 0 0 {name=l133 lab=NBA}
C {lab_pin.sym} 560 490 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 720 430 0 0 {name=l135 lab=D2B}
C {lab_pin.sym} 720 490 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 880 430 0 0 {name=l137 lab=P}
C {lab_pin.sym} 880 490 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1040 430 0 0 {name=l139 lab=RBN}
C {lab_pin.sym} 1040 490 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 1200 430 0 0 {name=l141 lab=RB}
C {lab_pin.sym} 1200 490 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1360 430 0 0 {name=l143 lab=RSTB}
C {lab_pin.sym} 1360 490 0 0 {name=l144 lab=VSS}
C {ipin.sym} -600 -460 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -420 0 0 {name=p2 lab=RST}
C {opin.sym} 2340 -460 0 0 {name=p3 lab=CLKB}
C {opin.sym} 2340 -420 0 0 {name=p4 lab=RB}
C {opin.sym} 2340 -380 0 0 {name=p5 lab=RSTB}
C {iopin.sym} 2340 -340 0 0 {name=p6 lab=VDD}
C {iopin.sym} 2340 -300 0 0 {name=p7 lab=VSS}
T {RL inverter 16u/8u:
active-high line reset,
72 X resets and 12 rail
switches, about 1 pF} 2300 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -80 0 0 {name=M29 l=0.13u w=16.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -50 0 0 {name=l201 lab=RL}
C {lab_pin.sym} 2320 -80 0 0 {name=l202 lab=RB}
C {lab_pin.sym} 2360 -110 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 2360 -80 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 40 0 0 {name=M30 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 10 0 0 {name=l205 lab=RL}
C {lab_pin.sym} 2320 40 0 0 {name=l206 lab=RB}
C {lab_pin.sym} 2360 70 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 2360 40 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1520 460 0 0 {name=C15 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l209 lab=RL}
C {lab_pin.sym} 1520 490 0 0 {name=l210 lab=VSS}
C {opin.sym} 2500 -200 0 0 {name=p20 lab=RL}
T {third RBN input
M31 1u: holds RBN high
once RST is low, RSTB
has pulled it up already
M32, M23, M24 3u: three
in series pull RBN down
as fast as two of 2u} 2660 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -80 0 0 {name=M31 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -80 0 0 {name=l300 lab=HOLDB}
C {lab_pin.sym} 2720 -110 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 2720 -80 0 0 {name=l302 lab=VDD}
C {lab_pin.sym} 2720 -50 0 0 {name=l303 lab=RBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 40 0 0 {name=M32 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 40 0 0 {name=l304 lab=HOLDB}
C {lab_pin.sym} 2720 10 0 0 {name=l305 lab=NR2}
C {lab_pin.sym} 2720 40 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 2720 70 0 0 {name=l307 lab=VSS}
T {RST hold latch
HOLD = !(RSTB HOLDB)
HOLDB = !(P HOLD)
RST sets it, the first
RB pulse after RST clears
it, so no line launches in
the period RST ends in} 2880 -340 0 0 0.2 0.2 {}
T {1u/1u: only RST and P
switch it, a few fF a node} 2880 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -80 0 0 {name=M33 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -80 0 0 {name=l308 lab=RSTB}
C {lab_pin.sym} 2920 -110 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 2920 -80 0 0 {name=l310 lab=VDD}
C {lab_pin.sym} 2920 -50 0 0 {name=l311 lab=HOLD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -80 0 0 {name=M34 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -80 0 0 {name=l312 lab=HOLDB}
C {lab_pin.sym} 3020 -110 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 3020 -80 0 0 {name=l314 lab=VDD}
C {lab_pin.sym} 3020 -50 0 0 {name=l315 lab=HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 40 0 0 {name=M35 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 40 0 0 {name=l316 lab=RSTB}
C {lab_pin.sym} 2920 10 0 0 {name=l317 lab=HOLD}
C {lab_pin.sym} 2920 40 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 2920 70 0 0 {name=l319 lab=NH1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 140 0 0 {name=M36 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 140 0 0 {name=l320 lab=HOLDB}
C {lab_pin.sym} 2920 110 0 0 {name=l321 lab=NH1}
C {lab_pin.sym} 2920 140 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 2920 170 0 0 {name=l323 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -80 0 0 {name=M37 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -80 0 0 {name=l324 lab=P}
C {lab_pin.sym} 3220 -110 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 3220 -80 0 0 {name=l326 lab=VDD}
C {lab_pin.sym} 3220 -50 0 0 {name=l327 lab=HOLDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -80 0 0 {name=M38 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -80 0 0 {name=l328 lab=HOLD}
C {lab_pin.sym} 3320 -110 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 3320 -80 0 0 {name=l330 lab=VDD}
C {lab_pin.sym} 3320 -50 0 0 {name=l331 lab=HOLDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 40 0 0 {name=M39 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 40 0 0 {name=l332 lab=P}
C {lab_pin.sym} 3220 10 0 0 {name=l333 lab=HOLDB}
C {lab_pin.sym} 3220 40 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 3220 70 0 0 {name=l335 lab=NH2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 140 0 0 {name=M40 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 140 0 0 {name=l336 lab=HOLD}
C {lab_pin.sym} 3220 110 0 0 {name=l337 lab=NH2}
C {lab_pin.sym} 3220 140 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} 3220 170 0 0 {name=l339 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 460 0 0 {name=C16 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1680 430 0 0 {name=l340 lab=HOLD}
C {lab_pin.sym} 1680 490 0 0 {name=l341 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1840 460 0 0 {name=C17 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1840 430 0 0 {name=l342 lab=HOLDB}
C {lab_pin.sym} 1840 490 0 0 {name=l343 lab=VSS}
