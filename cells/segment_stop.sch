v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {segment_stop  stop-line stage, no MIM} -200 -260 0 0 0.4 0.4 {}
T {first inverter, n 2u p 4u
(about 3x kit inv_1): the rppd
sets the delta, not this drive,
which narrowed the corner spread} -240 -190 0 0 0.2 0.2 {}
T {rppd 0.5u x 5u: 2.7 kohm at typical, so
most of the start delta is R*C and
tracks the passives over corners} -20 -190 0 0 0.2 0.2 {}
T {second inverter, n 1u p 2u
light load on the RC node;
0.15u length slowed the stop
stage and widened the spread} 200 -190 0 0 0.2 0.2 {}
T {wire loads, equal to the start stage} 10 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -80 0 0 {name=M1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 40 0 0 {name=M2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 40 -20 0 0 {name=R1 w=0.5e-6 l=5.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 0 0 {name=M3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -20 120 0 0 {name=C2 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 100 120 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 360 120 0 0 {name=C4 model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} -140 -80 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -140 40 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -100 -110 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -100 -80 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -100 -50 0 0 {name=l5 lab=A}
C {lab_pin.sym} -100 10 0 0 {name=l6 lab=A}
C {lab_pin.sym} -100 40 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -100 70 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 40 -50 0 0 {name=l9 lab=A}
C {lab_pin.sym} 40 10 0 0 {name=l10 lab=X}
C {lab_pin.sym} 220 -80 0 0 {name=l11 lab=X}
C {lab_pin.sym} 220 40 0 0 {name=l12 lab=X}
C {lab_pin.sym} 260 -110 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 260 -80 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 260 -50 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 260 10 0 0 {name=l16 lab=OUT}
C {lab_pin.sym} 260 40 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 260 70 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 90 0 0 {name=l19 lab=A}
C {lab_pin.sym} -20 150 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 100 90 0 0 {name=l21 lab=X}
C {lab_pin.sym} 100 150 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 360 90 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 360 150 0 0 {name=l24 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {opin.sym} 420 -200 0 0 {name=p2 lab=OUT}
C {iopin.sym} 420 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} 420 -120 0 0 {name=p4 lab=VSS}
