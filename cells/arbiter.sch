v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arbiter  START against STOP, NAND2 mutex} -400 -420 0 0 0.4 0.4 {}
T {input stages, identical on S and R:
the line sees one inverter gate
whichever edge wins; 2u n keeps
the offset sigma near 1 ps} -400 -360 0 0 0.2 0.2 {}
T {cross-coupled NAND2, both high
at idle; series n 2u so the
pull-down matches the 1.5u p} 40 -360 0 0 0.2 0.2 {}
T {equal output inverters load
Q and QB alike} 380 -360 0 0 0.2 0.2 {}
T {wire loads, equal on both sides} 40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -200 0 0 {name=M1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -100 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 100 0 0 {name=M5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 200 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=M7 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -200 0 0 {name=l1 lab=S}
C {lab_pin.sym} -380 -100 0 0 {name=l2 lab=S}
C {lab_pin.sym} -340 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -340 -200 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -340 -170 0 0 {name=l5 lab=SN}
C {lab_pin.sym} -340 -130 0 0 {name=l6 lab=SN}
C {lab_pin.sym} -340 -100 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -340 -70 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -220 -200 0 0 {name=l9 lab=SN}
C {lab_pin.sym} -220 -100 0 0 {name=l10 lab=SN}
C {lab_pin.sym} -180 -230 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -180 -200 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -180 -170 0 0 {name=l13 lab=SD}
C {lab_pin.sym} -180 -130 0 0 {name=l14 lab=SD}
C {lab_pin.sym} -180 -100 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -180 -70 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -380 100 0 0 {name=l17 lab=R}
C {lab_pin.sym} -380 200 0 0 {name=l18 lab=R}
C {lab_pin.sym} -340 70 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -340 100 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} -340 130 0 0 {name=l21 lab=RN}
C {lab_pin.sym} -340 170 0 0 {name=l22 lab=RN}
C {lab_pin.sym} -340 200 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -340 230 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} -220 100 0 0 {name=l25 lab=RN}
C {lab_pin.sym} -220 200 0 0 {name=l26 lab=RN}
C {lab_pin.sym} -180 70 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -180 100 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} -180 130 0 0 {name=l29 lab=RD}
C {lab_pin.sym} -180 170 0 0 {name=l30 lab=RD}
C {lab_pin.sym} -180 200 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -180 230 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -260 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -260 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -160 0 0 {name=M11 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -80 0 0 {name=M12 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -260 0 0 {name=l33 lab=SD}
C {lab_pin.sym} 60 -290 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 60 -260 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 60 -230 0 0 {name=l36 lab=Q}
C {lab_pin.sym} 120 -260 0 0 {name=l37 lab=QB}
C {lab_pin.sym} 160 -290 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 160 -260 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 160 -230 0 0 {name=l40 lab=Q}
C {lab_pin.sym} 20 -160 0 0 {name=l41 lab=SD}
C {lab_pin.sym} 60 -190 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 60 -160 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 60 -130 0 0 {name=l44 lab=NQ}
C {lab_pin.sym} 20 -80 0 0 {name=l45 lab=QB}
C {lab_pin.sym} 60 -110 0 0 {name=l46 lab=NQ}
C {lab_pin.sym} 60 -80 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 60 -50 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 60 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 60 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 160 0 0 {name=M15 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 240 0 0 {name=M16 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l49 lab=RD}
C {lab_pin.sym} 60 30 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 60 60 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 60 90 0 0 {name=l52 lab=QB}
C {lab_pin.sym} 120 60 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 160 30 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 160 60 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 160 90 0 0 {name=l56 lab=QB}
C {lab_pin.sym} 20 160 0 0 {name=l57 lab=RD}
C {lab_pin.sym} 60 130 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 60 160 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 60 190 0 0 {name=l60 lab=NQB}
C {lab_pin.sym} 20 240 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 60 210 0 0 {name=l62 lab=NQB}
C {lab_pin.sym} 60 240 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 60 270 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=M17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -100 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 100 0 0 {name=M19 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -200 0 0 {name=l65 lab=Q}
C {lab_pin.sym} 360 -100 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 400 -230 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 400 -200 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 400 -170 0 0 {name=l69 lab=TS}
C {lab_pin.sym} 400 -130 0 0 {name=l70 lab=TS}
C {lab_pin.sym} 400 -100 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 400 -70 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 360 100 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 360 200 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 400 70 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 400 100 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 400 130 0 0 {name=l77 lab=TR}
C {lab_pin.sym} 400 170 0 0 {name=l78 lab=TR}
C {lab_pin.sym} 400 200 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 400 230 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 40 360 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 360 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 360 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 280 360 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 360 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 360 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 40 330 0 0 {name=l81 lab=SD}
C {lab_pin.sym} 120 330 0 0 {name=l82 lab=RD}
C {lab_pin.sym} 200 330 0 0 {name=l83 lab=Q}
C {lab_pin.sym} 280 330 0 0 {name=l84 lab=QB}
C {lab_pin.sym} 360 330 0 0 {name=l85 lab=TS}
C {lab_pin.sym} 440 330 0 0 {name=l86 lab=TR}
C {lab_pin.sym} 40 390 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 120 390 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 200 390 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 280 390 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 360 390 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 440 390 0 0 {name=l92 lab=VSS}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=S}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=R}
C {opin.sym} 560 -300 0 0 {name=p3 lab=TS}
C {opin.sym} 560 -260 0 0 {name=p4 lab=TR}
C {iopin.sym} 560 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} 560 -180 0 0 {name=p6 lab=VSS}
