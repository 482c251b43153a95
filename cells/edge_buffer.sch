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
keeps the latch fast;
n 6u pulls X1 down
at reset} 360 -330 0 0 0.2 0.2 {}
T {second driver
n 16u drives the launch;
p 36u lets RB clear OUT
within 0.45 ns at slow
past six 8 x 1.88u drivers} 560 -330 0 0 0.2 0.2 {}
T {line drivers
p 8 x 1.88u as the segment
driver, one for each line and
the dummy, so every first rppd
sees the source that later
stages see; n 3u pulls OUT
down against the MIM charge
at reset} 760 -330 0 0 0.2 0.2 {}
T {dummy line input
rppd and receiver of a
stop segment on the sixth
driver, so X2 sees six
equal drivers} 960 -330 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=M12 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=M13 l=0.13u w=36.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=M14 l=0.13u w=16.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1160 -20 0 0 {name=R1 w=2.0e-6 l=10.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -80 0 0 {name=M19[1:0] l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 40 0 0 {name=M20[7:0] l=0.2u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -400 420 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -240 420 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -80 420 0 0 {name=C3 model=cparasitic C=1.0f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 420 0 0 {name=C4 model=cparasitic C=1.0f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 420 0 0 {name=C5 model=cparasitic C=2.0f spiceprefix=X}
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
C {lab_pin.sym} 1160 -50 0 0 {name=l73 lab=DD}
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
C {lab_pin.sym} 400 450 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 560 450 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 720 390 0 0 {name=l97 lab=DX}
C {lab_pin.sym} 720 450 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 880 390 0 0 {name=l99 lab=DO}
C {lab_pin.sym} 880 450 0 0 {name=l100 lab=VSS}
C {ipin.sym} -600 -440 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -400 0 0 {name=p2 lab=RB}
C {iopin.sym} 1500 -400 0 0 {name=p4 lab=VDD}
C {iopin.sym} 1500 -360 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M21[7:0] l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 0 {name=l301 lab=OUT0}
C {lab_pin.sym} 680 -200 0 0 {name=l302 lab=X2}
C {lab_pin.sym} 720 -230 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 720 -200 0 0 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M22 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l305 lab=OUT0}
C {lab_pin.sym} 680 -100 0 0 {name=l306 lab=X2}
C {lab_pin.sym} 720 -70 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 720 -100 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 810 -200 0 0 {name=M23[7:0] l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 830 -170 0 0 {name=l309 lab=OUT1}
C {lab_pin.sym} 790 -200 0 0 {name=l310 lab=X2}
C {lab_pin.sym} 830 -230 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} 830 -200 0 0 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 -100 0 0 {name=M24 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -130 0 0 {name=l313 lab=OUT1}
C {lab_pin.sym} 790 -100 0 0 {name=l314 lab=X2}
C {lab_pin.sym} 830 -70 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 830 -100 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -200 0 0 {name=M25[7:0] l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -170 0 0 {name=l317 lab=OUT2}
C {lab_pin.sym} 900 -200 0 0 {name=l318 lab=X2}
C {lab_pin.sym} 940 -230 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 940 -200 0 0 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -100 0 0 {name=M26 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -130 0 0 {name=l321 lab=OUT2}
C {lab_pin.sym} 900 -100 0 0 {name=l322 lab=X2}
C {lab_pin.sym} 940 -70 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 940 -100 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 -200 0 0 {name=M27[7:0] l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1050 -170 0 0 {name=l325 lab=OUT3}
C {lab_pin.sym} 1010 -200 0 0 {name=l326 lab=X2}
C {lab_pin.sym} 1050 -230 0 0 {name=l327 lab=VDD}
C {lab_pin.sym} 1050 -200 0 0 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 -100 0 0 {name=M28 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 -130 0 0 {name=l329 lab=OUT3}
C {lab_pin.sym} 1010 -100 0 0 {name=l330 lab=X2}
C {lab_pin.sym} 1050 -70 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 1050 -100 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -200 0 0 {name=M29[7:0] l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -170 0 0 {name=l333 lab=OUT4}
C {lab_pin.sym} 1120 -200 0 0 {name=l334 lab=X2}
C {lab_pin.sym} 1160 -230 0 0 {name=l335 lab=VDD}
C {lab_pin.sym} 1160 -200 0 0 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -100 0 0 {name=M30 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -130 0 0 {name=l337 lab=OUT4}
C {lab_pin.sym} 1120 -100 0 0 {name=l338 lab=X2}
C {lab_pin.sym} 1160 -70 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 1160 -100 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -200 0 0 {name=M31[7:0] l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -170 0 0 {name=l341 lab=DD}
C {lab_pin.sym} 1230 -200 0 0 {name=l342 lab=X2}
C {lab_pin.sym} 1270 -230 0 0 {name=l343 lab=VDD}
C {lab_pin.sym} 1270 -200 0 0 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -100 0 0 {name=M32 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -130 0 0 {name=l345 lab=DD}
C {lab_pin.sym} 1230 -100 0 0 {name=l346 lab=X2}
C {lab_pin.sym} 1270 -70 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 1270 -100 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 420 0 0 {name=C20 model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 1500 390 0 0 {name=l349 lab=OUT0}
C {lab_pin.sym} 1500 450 0 0 {name=l350 lab=VSS}
C {opin.sym} 1500 -640 0 0 {name=p20 lab=OUT0}
C {sg13g2_pr/cap_cpara.sym} 1580 420 0 0 {name=C21 model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 1580 390 0 0 {name=l351 lab=OUT1}
C {lab_pin.sym} 1580 450 0 0 {name=l352 lab=VSS}
C {opin.sym} 1500 -600 0 0 {name=p21 lab=OUT1}
C {sg13g2_pr/cap_cpara.sym} 1660 420 0 0 {name=C22 model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 1660 390 0 0 {name=l353 lab=OUT2}
C {lab_pin.sym} 1660 450 0 0 {name=l354 lab=VSS}
C {opin.sym} 1500 -560 0 0 {name=p22 lab=OUT2}
C {sg13g2_pr/cap_cpara.sym} 1740 420 0 0 {name=C23 model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 1740 390 0 0 {name=l355 lab=OUT3}
C {lab_pin.sym} 1740 450 0 0 {name=l356 lab=VSS}
C {opin.sym} 1500 -520 0 0 {name=p23 lab=OUT3}
C {sg13g2_pr/cap_cpara.sym} 1820 420 0 0 {name=C24 model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 1820 390 0 0 {name=l357 lab=OUT4}
C {lab_pin.sym} 1820 450 0 0 {name=l358 lab=VSS}
C {opin.sym} 1500 -480 0 0 {name=p24 lab=OUT4}
T {wire loads, each output runs to its line} 1480 320 0 0 0.2 0.2 {}
