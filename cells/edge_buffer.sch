v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {edge_buffer  arm latch and line driver} -440 -440 0 0 0.4 0.4 {}
T {input inverter
sized as a line input,
so START and STOP see
one segment load} -440 -330 0 0 0.2 0.2 {}
T {arm NAND, A = !(INB B)
6u pull-up arms the latch:
off minimum so that its
mismatch stays out of the
START to STOP skew} -200 -330 0 0 0.2 0.2 {}
T {hold NAND, B = !(A RB)
6u stack pulls B down on
arm, and RB low forces
B high whatever IN does} 80 -330 0 0 0.2 0.2 {}
T {first driver
light load on B
keeps the latch fast} 360 -330 0 0 0.2 0.2 {}
T {second driver
fanout about 3} 560 -330 0 0 0.2 0.2 {}
T {OUT driver
six line inputs and
5 fF of wire: 25 to
50 ps edges} 760 -330 0 0 0.2 0.2 {}
T {dummy line input
a copy of a stop segment,
so OUT carries six equal
loads in both buffers} 960 -330 0 0 0.2 0.2 {}
T {wire loads, OUT carries the run to the five lines} -440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -80 0 0 {name=M1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 40 0 0 {name=M2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -80 0 0 {name=M3 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -80 0 0 {name=M4 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 40 0 0 {name=M5 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 140 0 0 {name=M6 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -80 0 0 {name=M7 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -80 0 0 {name=M8 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 40 0 0 {name=M9 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 140 0 0 {name=M10 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 0 {name=M11 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=M12 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=M13 l=0.13u w=16.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=M14 l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=M15 l=0.13u w=32.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=M16 l=0.13u w=16.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 0 {name=M17 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=M18 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1160 -20 0 0 {name=R1 w=0.5e-6 l=5.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -80 0 0 {name=M19 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 40 0 0 {name=M20 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -400 420 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -240 420 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -80 420 0 0 {name=C3 model=cparasitic C=1.0f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 420 0 0 {name=C4 model=cparasitic C=1.0f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 420 0 0 {name=C5 model=cparasitic C=2.0f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 420 0 0 {name=C6 model=cparasitic C=5.0f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 420 0 0 {name=C7 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 420 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 880 420 0 0 {name=C9 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} -420 -80 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -380 -110 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -380 -80 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -50 0 0 {name=l4 lab=INB}
C {lab_pin.sym} -420 40 0 0 {name=l5 lab=IN}
C {lab_pin.sym} -380 10 0 0 {name=l6 lab=INB}
C {lab_pin.sym} -380 40 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 70 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -180 -80 0 0 {name=l9 lab=B}
C {lab_pin.sym} -140 -110 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -140 -80 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -140 -50 0 0 {name=l12 lab=A}
C {lab_pin.sym} -80 -80 0 0 {name=l13 lab=INB}
C {lab_pin.sym} -40 -110 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -40 -80 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -40 -50 0 0 {name=l16 lab=A}
C {lab_pin.sym} -180 40 0 0 {name=l17 lab=B}
C {lab_pin.sym} -140 10 0 0 {name=l18 lab=A}
C {lab_pin.sym} -140 40 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -140 70 0 0 {name=l20 lab=NA}
C {lab_pin.sym} -180 140 0 0 {name=l21 lab=INB}
C {lab_pin.sym} -140 110 0 0 {name=l22 lab=NA}
C {lab_pin.sym} -140 140 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -140 170 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 100 -80 0 0 {name=l25 lab=A}
C {lab_pin.sym} 140 -110 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 140 -80 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 140 -50 0 0 {name=l28 lab=B}
C {lab_pin.sym} 200 -80 0 0 {name=l29 lab=RB}
C {lab_pin.sym} 240 -110 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 240 -80 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 240 -50 0 0 {name=l32 lab=B}
C {lab_pin.sym} 100 40 0 0 {name=l33 lab=A}
C {lab_pin.sym} 140 10 0 0 {name=l34 lab=B}
C {lab_pin.sym} 140 40 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 140 70 0 0 {name=l36 lab=NB}
C {lab_pin.sym} 100 140 0 0 {name=l37 lab=RB}
C {lab_pin.sym} 140 110 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 140 140 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 140 170 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 380 -80 0 0 {name=l41 lab=B}
C {lab_pin.sym} 420 -110 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 420 -80 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 420 -50 0 0 {name=l44 lab=X1}
C {lab_pin.sym} 380 40 0 0 {name=l45 lab=B}
C {lab_pin.sym} 420 10 0 0 {name=l46 lab=X1}
C {lab_pin.sym} 420 40 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 420 70 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 580 -80 0 0 {name=l49 lab=X1}
C {lab_pin.sym} 620 -110 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 620 -80 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 620 -50 0 0 {name=l52 lab=X2}
C {lab_pin.sym} 580 40 0 0 {name=l53 lab=X1}
C {lab_pin.sym} 620 10 0 0 {name=l54 lab=X2}
C {lab_pin.sym} 620 40 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 70 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 780 -80 0 0 {name=l57 lab=X2}
C {lab_pin.sym} 820 -110 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 820 -80 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 820 -50 0 0 {name=l60 lab=OUT}
C {lab_pin.sym} 780 40 0 0 {name=l61 lab=X2}
C {lab_pin.sym} 820 10 0 0 {name=l62 lab=OUT}
C {lab_pin.sym} 820 40 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 820 70 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 980 -80 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1020 -110 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1020 -80 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1020 -50 0 0 {name=l68 lab=DA}
C {lab_pin.sym} 980 40 0 0 {name=l69 lab=OUT}
C {lab_pin.sym} 1020 10 0 0 {name=l70 lab=DA}
C {lab_pin.sym} 1020 40 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 70 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1160 -50 0 0 {name=l73 lab=DA}
C {lab_pin.sym} 1160 10 0 0 {name=l74 lab=DX}
C {lab_pin.sym} 1300 -80 0 0 {name=l75 lab=DX}
C {lab_pin.sym} 1340 -110 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 1340 -80 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1340 -50 0 0 {name=l78 lab=DO}
C {lab_pin.sym} 1300 40 0 0 {name=l79 lab=DX}
C {lab_pin.sym} 1340 10 0 0 {name=l80 lab=DO}
C {lab_pin.sym} 1340 40 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1340 70 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} -400 390 0 0 {name=l83 lab=INB}
C {lab_pin.sym} -400 450 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} -240 390 0 0 {name=l85 lab=A}
C {lab_pin.sym} -240 450 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} -80 390 0 0 {name=l87 lab=B}
C {lab_pin.sym} -80 450 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 80 390 0 0 {name=l89 lab=X1}
C {lab_pin.sym} 80 450 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 240 390 0 0 {name=l91 lab=X2}
C {lab_pin.sym} 240 450 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 400 390 0 0 {name=l93 lab=OUT}
C {lab_pin.sym} 400 450 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 560 390 0 0 {name=l95 lab=DA}
C {lab_pin.sym} 560 450 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 720 390 0 0 {name=l97 lab=DX}
C {lab_pin.sym} 720 450 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 880 390 0 0 {name=l99 lab=DO}
C {lab_pin.sym} 880 450 0 0 {name=l100 lab=VSS}
C {ipin.sym} -600 -440 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -400 0 0 {name=p2 lab=RB}
C {opin.sym} 1500 -440 0 0 {name=p3 lab=OUT}
C {iopin.sym} 1500 -400 0 0 {name=p4 lab=VDD}
C {iopin.sym} 1500 -360 0 0 {name=p5 lab=VSS}
