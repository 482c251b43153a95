v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arbiter_dummy  input stage of an arbiter, as a tap load} -400 -460 0 0 0.4 0.4 {}
T {input inverter, as the arbiter's:
p 4 x 0.5u, each its own instance,
and n 0.5u, so the tap sees the
gate and Miller charge of a real
arbiter input} -460 -400 0 0 0.2 0.2 {}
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
T {latch input, as the NAND2 that
SD drives in the arbiter with its
other input high: p 1.5u and n 2u
on SD, so SD ramps as it does in
a real arbiter that START wins} 0 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -180 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -150 0 0 {name=l9 lab=QD}
C {lab_pin.sym} 20 -180 0 0 {name=l10 lab=SD}
C {lab_pin.sym} 60 -210 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 60 -180 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -80 0 0 {name=M4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -110 0 0 {name=l13 lab=QD}
C {lab_pin.sym} 20 -80 0 0 {name=l14 lab=SD}
C {lab_pin.sym} 60 -50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 60 -80 0 0 {name=l16 lab=VSS}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=S}
C {iopin.sym} 300 -300 0 0 {name=p2 lab=VDD}
C {iopin.sym} 300 -260 0 0 {name=p3 lab=VSS}
