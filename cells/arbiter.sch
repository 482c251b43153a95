v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arbiter  START against STOP, NAND2 mutex} -400 -460 0 0 0.4 0.4 {}
T {input inverters, identical on S and R:
S and R are the segments' TAP nodes,
which fall; p 4 x 0.5u, each its own
instance, drives the rising SD and RD,
and the n 0.5u only restores them} -460 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -180 0 0 {name=M1[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -150 0 0 {name=l1 lab=SD}
C {lab_pin.sym} -380 -180 0 0 {name=l2 lab=S}
C {lab_pin.sym} -340 -210 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -340 -180 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -80 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 -110 0 0 {name=l5 lab=SD}
C {lab_pin.sym} -380 -80 0 0 {name=l6 lab=S}
C {lab_pin.sym} -340 -50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -340 -80 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 120 0 0 {name=M3[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 150 0 0 {name=l9 lab=RD}
C {lab_pin.sym} -380 120 0 0 {name=l10 lab=R}
C {lab_pin.sym} -340 90 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -340 120 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 220 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 190 0 0 {name=l13 lab=RD}
C {lab_pin.sym} -380 220 0 0 {name=l14 lab=R}
C {lab_pin.sym} -340 250 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -340 220 0 0 {name=l16 lab=VSS}
T {cross-coupled NAND2, both high
at idle; series n 2u so the
pull-down matches the 1.5u p} 0 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -260 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -230 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 20 -260 0 0 {name=l18 lab=SD}
C {lab_pin.sym} 60 -290 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 60 -260 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -260 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -230 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 120 -260 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 160 -290 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 160 -260 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -160 0 0 {name=M7 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -190 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 20 -160 0 0 {name=l26 lab=SD}
C {lab_pin.sym} 60 -130 0 0 {name=l27 lab=NQ}
C {lab_pin.sym} 60 -160 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -80 0 0 {name=M8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -110 0 0 {name=l29 lab=NQ}
C {lab_pin.sym} 20 -80 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 60 -50 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 60 -80 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 60 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 90 0 0 {name=l33 lab=QB}
C {lab_pin.sym} 20 60 0 0 {name=l34 lab=RD}
C {lab_pin.sym} 60 30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 60 60 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 60 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 90 0 0 {name=l37 lab=QB}
C {lab_pin.sym} 120 60 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 160 30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 160 60 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 160 0 0 {name=M11 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 130 0 0 {name=l41 lab=QB}
C {lab_pin.sym} 20 160 0 0 {name=l42 lab=RD}
C {lab_pin.sym} 60 190 0 0 {name=l43 lab=NQB}
C {lab_pin.sym} 60 160 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 240 0 0 {name=M12 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 210 0 0 {name=l45 lab=NQB}
C {lab_pin.sym} 20 240 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 60 270 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 60 240 0 0 {name=l48 lab=VSS}
T {equal output inverters load
Q and QB alike} 340 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -170 0 0 {name=l49 lab=TS}
C {lab_pin.sym} 360 -200 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 400 -230 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 400 -200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -100 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l53 lab=TS}
C {lab_pin.sym} 360 -100 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 400 -70 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 400 -100 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 100 0 0 {name=M15 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 130 0 0 {name=l57 lab=TR}
C {lab_pin.sym} 360 100 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 400 70 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 400 100 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l61 lab=TR}
C {lab_pin.sym} 360 200 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 400 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 400 200 0 0 {name=l64 lab=VSS}
T {estimated wire loads sit with the instance in the line,
equal on both sides} 40 420 0 0 0.2 0.2 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=S}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=R}
C {opin.sym} 560 -300 0 0 {name=p3 lab=TS}
C {opin.sym} 560 -260 0 0 {name=p4 lab=TR}
C {iopin.sym} 560 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} 560 -180 0 0 {name=p6 lab=VSS}
