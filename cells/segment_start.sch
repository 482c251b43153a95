v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {segment_start  start-line stage with its MIM} -300 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -200 -40 0 0 {name=R1 w=2.8e-6 l=10.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -70 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -200 -10 0 0 {name=l2 lab=XA}
C {sg13g2_pr/rsil.sym} -260 -40 0 0 {name=R2 w=0.5e-6 l=12.41e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -260 -70 0 0 {name=l23 lab=XA}
C {lab_pin.sym} -260 -10 0 0 {name=l24 lab=XB}
C {sg13g2_pr/rsil.sym} -320 -40 0 0 {name=R3 w=0.5e-6 l=9.06e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -320 -70 0 0 {name=l25 lab=XB}
C {lab_pin.sym} -320 -10 0 0 {name=l26 lab=X}
T {rppd 2.8u x 10.65u, 1.01 kohm, and
rsil 0.5u x 12.41u and 9.06u,
0.33 kohm: 1.34 kohm typical. The
previous stage drives it, so the
delta is R times the MIM. The rsil
quarter, +3100 ppm/K, offsets the
receiver trip point's fall with
temperature; 0.26% of mismatch.
2.6 kohm halved the slope at X} -470 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 60 0 0 {name=M1[7:0] l=\{recl\} w=\{recw\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 30 0 0 {name=l3 lab=TAP}
C {lab_pin.sym} -60 60 0 0 {name=l4 lab=X}
C {lab_pin.sym} -20 90 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -60 0 0 {name=M2[1:0] l=\{recl\} w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l7 lab=TAP}
C {lab_pin.sym} -60 -60 0 0 {name=l8 lab=X}
C {lab_pin.sym} -20 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=VDD}
T {receiver of the X ramp: n 8 x
recw/recl, 1.5u/0.2u in lines
0 to 2, each its own instance,
so the 2 nm length errors
average.
The long lines take 1.5u/0.45u:
the trip point offset on their
slow ramps needs the area} -110 -300 0 0 0.2 0.2 {}
T {p 2 x 0.5u/recl: only restores
TAP after reset, and a low trip
point meets the ramp where
it is steep} -110 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -60 0 0 {name=M3[7:0] l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 120 -60 0 0 {name=l12 lab=TAP}
C {lab_pin.sym} 160 -90 0 0 {name=l13 lab=VP}
C {lab_pin.sym} 160 -60 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 30 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 120 60 0 0 {name=l16 lab=TAP}
C {lab_pin.sym} 160 90 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 160 60 0 0 {name=l18 lab=VSS}
T {driver of the next rppd: p 8 x
1.88u, about 0.17 kohm against
1.34 kohm: its resistance moves
with process and supply, and at
1.25u it spread the code width
past 13 to 32 ps. Split for the
same length averaging. Its source
is the line rail VP, which RL opens} 90 -300 0 0 0.2 0.2 {}
T {n 0.5u: OUT only falls at
reset. With VP open no stage
drives its rppd against the
reset of the next, and OUT
drains into X} 90 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 200 0 0 {name=M5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 170 0 0 {name=l19 lab=X}
C {lab_pin.sym} -140 200 0 0 {name=l20 lab=RL}
C {lab_pin.sym} -100 230 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -100 200 0 0 {name=l22 lab=VSS}
T {parallel line reset: 2u empties
the largest MIM in about 0.2 ns
with the drivers switched off,
so the line resets at once and
not as a ripple} -300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 240 0 0 {name=C1 model=cap_cmim w=\{capw\} l=\{capl\} m=1 spiceprefix=X}
C {lab_pin.sym} 40 210 0 0 {name=l23 lab=X}
C {lab_pin.sym} 40 270 0 0 {name=l24 lab=VSS}
T {MIM sets the stage delta;
bottom plate to VSS} 0 300 0 0 0.2 0.2 {}
T {estimated wire loads sit with the
instance in the line, so this cell
compares with its layout; X is a
port for them} 260 170 0 0 0.2 0.2 {}
C {ipin.sym} -380 -160 0 0 {name=p1 lab=IN}
C {ipin.sym} -380 -120 0 0 {name=p2 lab=RL}
C {opin.sym} 420 -160 0 0 {name=p3 lab=OUT}
C {opin.sym} 420 -120 0 0 {name=p4 lab=TAP}
C {iopin.sym} 420 0 0 0 {name=p8 lab=X}
C {iopin.sym} 420 40 0 0 {name=p9 lab=VP}
C {iopin.sym} 420 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} 420 -40 0 0 {name=p6 lab=VSS}
