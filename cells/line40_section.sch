v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line40_section  stages 1 to 8 of line 0, drawn} -400 -560 0 0 0.4 0.4 {}
T {dummy stages at both ends, inputs tied low, so
every drawn stage has the same neighbours} -400 -500 0 0 0.2 0.2 {}
C {segment_start.sym} -200 -300 0 0 {name=xds0 capw=4.370u capl=4.370u}
C {lab_pin.sym} -200 -360 0 0 {name=l1 lab=vps}
C {lab_pin.sym} -280 -320 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -120 -320 0 0 {name=l3 lab=ds0}
C {lab_pin.sym} -120 -280 0 0 {name=l4 lab=dys0}
C {lab_pin.sym} -120 -260 0 0 {name=l5 lab=rdys0}
C {lab_pin.sym} -280 -280 0 0 {name=l6 lab=RL}
C {lab_pin.sym} -220 -360 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -200 -240 0 0 {name=l8 lab=VSS}
C {segment_stop.sym} -200 300 0 0 {name=xdp0}
C {lab_pin.sym} -200 240 0 0 {name=l9 lab=vpp}
C {lab_pin.sym} -280 280 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -120 280 0 0 {name=l11 lab=dp0}
C {lab_pin.sym} -120 320 0 0 {name=l12 lab=dyp0}
C {lab_pin.sym} -120 340 0 0 {name=l13 lab=rdyp0}
C {lab_pin.sym} -280 320 0 0 {name=l14 lab=RL}
C {lab_pin.sym} -220 240 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -200 360 0 0 {name=l16 lab=VSS}
C {segment_start.sym} 100 -300 0 0 {name=xs1 capw=2.630u capl=2.630u}
C {lab_pin.sym} 100 -360 0 0 {name=l17 lab=vps}
C {lab_pin.sym} 20 -320 0 0 {name=l18 lab=SIN}
C {lab_pin.sym} 180 -320 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 180 -280 0 0 {name=l20 lab=ys1}
C {lab_pin.sym} 180 -260 0 0 {name=l21 lab=rs1}
C {lab_pin.sym} 20 -280 0 0 {name=l22 lab=RL}
C {lab_pin.sym} 80 -360 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 100 -240 0 0 {name=l24 lab=VSS}
C {segment_stop.sym} 100 300 0 0 {name=xp1}
C {lab_pin.sym} 100 240 0 0 {name=l25 lab=vpp}
C {lab_pin.sym} 20 280 0 0 {name=l26 lab=PIN}
C {lab_pin.sym} 180 280 0 0 {name=l27 lab=p1}
C {lab_pin.sym} 180 320 0 0 {name=l28 lab=TP1}
C {lab_pin.sym} 180 340 0 0 {name=l29 lab=rp1}
C {lab_pin.sym} 20 320 0 0 {name=l30 lab=RL}
C {lab_pin.sym} 80 240 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 100 360 0 0 {name=l32 lab=VSS}
C {arbiter.sym} 250 0 0 0 {name=xa1}
C {lab_pin.sym} 170 -20 0 0 {name=l33 lab=ys1}
C {lab_pin.sym} 170 20 0 0 {name=l34 lab=TP1}
C {lab_pin.sym} 330 -20 0 0 {name=l35 lab=TS1}
C {lab_pin.sym} 330 20 0 0 {name=l36 lab=TR1}
C {lab_pin.sym} 250 -60 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 250 60 0 0 {name=l38 lab=VSS}
C {segment_start.sym} 400 -300 0 0 {name=xs2 capw=4.700u capl=4.700u}
C {lab_pin.sym} 400 -360 0 0 {name=l39 lab=vps}
C {lab_pin.sym} 320 -320 0 0 {name=l40 lab=s1}
C {lab_pin.sym} 480 -320 0 0 {name=l41 lab=s2}
C {lab_pin.sym} 480 -280 0 0 {name=l42 lab=ys2}
C {lab_pin.sym} 480 -260 0 0 {name=l43 lab=rs2}
C {lab_pin.sym} 320 -280 0 0 {name=l44 lab=RL}
C {lab_pin.sym} 380 -360 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 400 -240 0 0 {name=l46 lab=VSS}
C {segment_stop.sym} 400 300 0 0 {name=xp2}
C {lab_pin.sym} 400 240 0 0 {name=l47 lab=vpp}
C {lab_pin.sym} 320 280 0 0 {name=l48 lab=p1}
C {lab_pin.sym} 480 280 0 0 {name=l49 lab=p2}
C {lab_pin.sym} 480 320 0 0 {name=l50 lab=TP2}
C {lab_pin.sym} 480 340 0 0 {name=l51 lab=rp2}
C {lab_pin.sym} 320 320 0 0 {name=l52 lab=RL}
C {lab_pin.sym} 380 240 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 400 360 0 0 {name=l54 lab=VSS}
C {arbiter.sym} 550 0 0 0 {name=xa2}
C {lab_pin.sym} 470 -20 0 0 {name=l55 lab=ys2}
C {lab_pin.sym} 470 20 0 0 {name=l56 lab=TP2}
C {lab_pin.sym} 630 -20 0 0 {name=l57 lab=TS2}
C {lab_pin.sym} 630 20 0 0 {name=l58 lab=TR2}
C {lab_pin.sym} 550 -60 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 550 60 0 0 {name=l60 lab=VSS}
C {segment_start.sym} 700 -300 0 0 {name=xs3 capw=4.370u capl=4.370u}
C {lab_pin.sym} 700 -360 0 0 {name=l61 lab=vps}
C {lab_pin.sym} 620 -320 0 0 {name=l62 lab=s2}
C {lab_pin.sym} 780 -320 0 0 {name=l63 lab=s3}
C {lab_pin.sym} 780 -280 0 0 {name=l64 lab=ys3}
C {lab_pin.sym} 780 -260 0 0 {name=l65 lab=rs3}
C {lab_pin.sym} 620 -280 0 0 {name=l66 lab=RL}
C {lab_pin.sym} 680 -360 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 700 -240 0 0 {name=l68 lab=VSS}
C {segment_stop.sym} 700 300 0 0 {name=xp3}
C {lab_pin.sym} 700 240 0 0 {name=l69 lab=vpp}
C {lab_pin.sym} 620 280 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 780 280 0 0 {name=l71 lab=p3}
C {lab_pin.sym} 780 320 0 0 {name=l72 lab=TP3}
C {lab_pin.sym} 780 340 0 0 {name=l73 lab=rp3}
C {lab_pin.sym} 620 320 0 0 {name=l74 lab=RL}
C {lab_pin.sym} 680 240 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 700 360 0 0 {name=l76 lab=VSS}
C {arbiter.sym} 850 0 0 0 {name=xa3}
C {lab_pin.sym} 770 -20 0 0 {name=l77 lab=ys3}
C {lab_pin.sym} 770 20 0 0 {name=l78 lab=TP3}
C {lab_pin.sym} 930 -20 0 0 {name=l79 lab=TS3}
C {lab_pin.sym} 930 20 0 0 {name=l80 lab=TR3}
C {lab_pin.sym} 850 -60 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 850 60 0 0 {name=l82 lab=VSS}
C {segment_start.sym} 1000 -300 0 0 {name=xs4 capw=4.370u capl=4.370u}
C {lab_pin.sym} 1000 -360 0 0 {name=l83 lab=vps}
C {lab_pin.sym} 920 -320 0 0 {name=l84 lab=s3}
C {lab_pin.sym} 1080 -320 0 0 {name=l85 lab=s4}
C {lab_pin.sym} 1080 -280 0 0 {name=l86 lab=ys4}
C {lab_pin.sym} 1080 -260 0 0 {name=l87 lab=rs4}
C {lab_pin.sym} 920 -280 0 0 {name=l88 lab=RL}
C {lab_pin.sym} 980 -360 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1000 -240 0 0 {name=l90 lab=VSS}
C {segment_stop.sym} 1000 300 0 0 {name=xp4}
C {lab_pin.sym} 1000 240 0 0 {name=l91 lab=vpp}
C {lab_pin.sym} 920 280 0 0 {name=l92 lab=p3}
C {lab_pin.sym} 1080 280 0 0 {name=l93 lab=p4}
C {lab_pin.sym} 1080 320 0 0 {name=l94 lab=TP4}
C {lab_pin.sym} 1080 340 0 0 {name=l95 lab=rp4}
C {lab_pin.sym} 920 320 0 0 {name=l96 lab=RL}
C {lab_pin.sym} 980 240 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1000 360 0 0 {name=l98 lab=VSS}
C {arbiter.sym} 1150 0 0 0 {name=xa4}
C {lab_pin.sym} 1070 -20 0 0 {name=l99 lab=ys4}
C {lab_pin.sym} 1070 20 0 0 {name=l100 lab=TP4}
C {lab_pin.sym} 1230 -20 0 0 {name=l101 lab=TS4}
C {lab_pin.sym} 1230 20 0 0 {name=l102 lab=TR4}
C {lab_pin.sym} 1150 -60 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1150 60 0 0 {name=l104 lab=VSS}
C {segment_start.sym} 1300 -300 0 0 {name=xs5 capw=4.370u capl=4.370u}
C {lab_pin.sym} 1300 -360 0 0 {name=l105 lab=vps}
C {lab_pin.sym} 1220 -320 0 0 {name=l106 lab=s4}
C {lab_pin.sym} 1380 -320 0 0 {name=l107 lab=s5}
C {lab_pin.sym} 1380 -280 0 0 {name=l108 lab=ys5}
C {lab_pin.sym} 1380 -260 0 0 {name=l109 lab=rs5}
C {lab_pin.sym} 1220 -280 0 0 {name=l110 lab=RL}
C {lab_pin.sym} 1280 -360 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1300 -240 0 0 {name=l112 lab=VSS}
C {segment_stop.sym} 1300 300 0 0 {name=xp5}
C {lab_pin.sym} 1300 240 0 0 {name=l113 lab=vpp}
C {lab_pin.sym} 1220 280 0 0 {name=l114 lab=p4}
C {lab_pin.sym} 1380 280 0 0 {name=l115 lab=p5}
C {lab_pin.sym} 1380 320 0 0 {name=l116 lab=TP5}
C {lab_pin.sym} 1380 340 0 0 {name=l117 lab=rp5}
C {lab_pin.sym} 1220 320 0 0 {name=l118 lab=RL}
C {lab_pin.sym} 1280 240 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1300 360 0 0 {name=l120 lab=VSS}
C {arbiter.sym} 1450 0 0 0 {name=xa5}
C {lab_pin.sym} 1370 -20 0 0 {name=l121 lab=ys5}
C {lab_pin.sym} 1370 20 0 0 {name=l122 lab=TP5}
C {lab_pin.sym} 1530 -20 0 0 {name=l123 lab=TS5}
C {lab_pin.sym} 1530 20 0 0 {name=l124 lab=TR5}
C {lab_pin.sym} 1450 -60 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1450 60 0 0 {name=l126 lab=VSS}
C {segment_start.sym} 1600 -300 0 0 {name=xs6 capw=4.370u capl=4.370u}
C {lab_pin.sym} 1600 -360 0 0 {name=l127 lab=vps}
C {lab_pin.sym} 1520 -320 0 0 {name=l128 lab=s5}
C {lab_pin.sym} 1680 -320 0 0 {name=l129 lab=s6}
C {lab_pin.sym} 1680 -280 0 0 {name=l130 lab=ys6}
C {lab_pin.sym} 1680 -260 0 0 {name=l131 lab=rs6}
C {lab_pin.sym} 1520 -280 0 0 {name=l132 lab=RL}
C {lab_pin.sym} 1580 -360 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1600 -240 0 0 {name=l134 lab=VSS}
C {segment_stop.sym} 1600 300 0 0 {name=xp6}
C {lab_pin.sym} 1600 240 0 0 {name=l135 lab=vpp}
C {lab_pin.sym} 1520 280 0 0 {name=l136 lab=p5}
C {lab_pin.sym} 1680 280 0 0 {name=l137 lab=p6}
C {lab_pin.sym} 1680 320 0 0 {name=l138 lab=TP6}
C {lab_pin.sym} 1680 340 0 0 {name=l139 lab=rp6}
C {lab_pin.sym} 1520 320 0 0 {name=l140 lab=RL}
C {lab_pin.sym} 1580 240 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1600 360 0 0 {name=l142 lab=VSS}
C {arbiter.sym} 1750 0 0 0 {name=xa6}
C {lab_pin.sym} 1670 -20 0 0 {name=l143 lab=ys6}
C {lab_pin.sym} 1670 20 0 0 {name=l144 lab=TP6}
C {lab_pin.sym} 1830 -20 0 0 {name=l145 lab=TS6}
C {lab_pin.sym} 1830 20 0 0 {name=l146 lab=TR6}
C {lab_pin.sym} 1750 -60 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1750 60 0 0 {name=l148 lab=VSS}
C {segment_start.sym} 1900 -300 0 0 {name=xs7 capw=4.370u capl=4.370u}
C {lab_pin.sym} 1900 -360 0 0 {name=l149 lab=vps}
C {lab_pin.sym} 1820 -320 0 0 {name=l150 lab=s6}
C {lab_pin.sym} 1980 -320 0 0 {name=l151 lab=s7}
C {lab_pin.sym} 1980 -280 0 0 {name=l152 lab=ys7}
C {lab_pin.sym} 1980 -260 0 0 {name=l153 lab=rs7}
C {lab_pin.sym} 1820 -280 0 0 {name=l154 lab=RL}
C {lab_pin.sym} 1880 -360 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1900 -240 0 0 {name=l156 lab=VSS}
C {segment_stop.sym} 1900 300 0 0 {name=xp7}
C {lab_pin.sym} 1900 240 0 0 {name=l157 lab=vpp}
C {lab_pin.sym} 1820 280 0 0 {name=l158 lab=p6}
C {lab_pin.sym} 1980 280 0 0 {name=l159 lab=p7}
C {lab_pin.sym} 1980 320 0 0 {name=l160 lab=TP7}
C {lab_pin.sym} 1980 340 0 0 {name=l161 lab=rp7}
C {lab_pin.sym} 1820 320 0 0 {name=l162 lab=RL}
C {lab_pin.sym} 1880 240 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 1900 360 0 0 {name=l164 lab=VSS}
C {arbiter.sym} 2050 0 0 0 {name=xa7}
C {lab_pin.sym} 1970 -20 0 0 {name=l165 lab=ys7}
C {lab_pin.sym} 1970 20 0 0 {name=l166 lab=TP7}
C {lab_pin.sym} 2130 -20 0 0 {name=l167 lab=TS7}
C {lab_pin.sym} 2130 20 0 0 {name=l168 lab=TR7}
C {lab_pin.sym} 2050 -60 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 2050 60 0 0 {name=l170 lab=VSS}
C {segment_start.sym} 2200 -300 0 0 {name=xs8 capw=4.370u capl=4.370u}
C {lab_pin.sym} 2200 -360 0 0 {name=l171 lab=vps}
C {lab_pin.sym} 2120 -320 0 0 {name=l172 lab=s7}
C {lab_pin.sym} 2280 -320 0 0 {name=l173 lab=SOUT}
C {lab_pin.sym} 2280 -280 0 0 {name=l174 lab=ys8}
C {lab_pin.sym} 2280 -260 0 0 {name=l175 lab=rs8}
C {lab_pin.sym} 2120 -280 0 0 {name=l176 lab=RL}
C {lab_pin.sym} 2180 -360 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 2200 -240 0 0 {name=l178 lab=VSS}
C {segment_stop.sym} 2200 300 0 0 {name=xp8}
C {lab_pin.sym} 2200 240 0 0 {name=l179 lab=vpp}
C {lab_pin.sym} 2120 280 0 0 {name=l180 lab=p7}
C {lab_pin.sym} 2280 280 0 0 {name=l181 lab=POUT}
C {lab_pin.sym} 2280 320 0 0 {name=l182 lab=TP8}
C {lab_pin.sym} 2280 340 0 0 {name=l183 lab=rp8}
C {lab_pin.sym} 2120 320 0 0 {name=l184 lab=RL}
C {lab_pin.sym} 2180 240 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 2200 360 0 0 {name=l186 lab=VSS}
C {arbiter.sym} 2350 0 0 0 {name=xa8}
C {lab_pin.sym} 2270 -20 0 0 {name=l187 lab=ys8}
C {lab_pin.sym} 2270 20 0 0 {name=l188 lab=TP8}
C {lab_pin.sym} 2430 -20 0 0 {name=l189 lab=TS8}
C {lab_pin.sym} 2430 20 0 0 {name=l190 lab=TR8}
C {lab_pin.sym} 2350 -60 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 2350 60 0 0 {name=l192 lab=VSS}
C {segment_start.sym} 2500 -300 0 0 {name=xds9 capw=4.370u capl=4.370u}
C {lab_pin.sym} 2500 -360 0 0 {name=l193 lab=vps}
C {lab_pin.sym} 2420 -320 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 2580 -320 0 0 {name=l195 lab=ds9}
C {lab_pin.sym} 2580 -280 0 0 {name=l196 lab=dys9}
C {lab_pin.sym} 2580 -260 0 0 {name=l197 lab=rdys9}
C {lab_pin.sym} 2420 -280 0 0 {name=l198 lab=RL}
C {lab_pin.sym} 2480 -360 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 2500 -240 0 0 {name=l200 lab=VSS}
C {segment_stop.sym} 2500 300 0 0 {name=xdp9}
C {lab_pin.sym} 2500 240 0 0 {name=l201 lab=vpp}
C {lab_pin.sym} 2420 280 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 2580 280 0 0 {name=l203 lab=dp9}
C {lab_pin.sym} 2580 320 0 0 {name=l204 lab=dyp9}
C {lab_pin.sym} 2580 340 0 0 {name=l205 lab=rdyp9}
C {lab_pin.sym} 2420 320 0 0 {name=l206 lab=RL}
C {lab_pin.sym} 2480 240 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 2500 360 0 0 {name=l208 lab=VSS}
T {two arbiter inputs on every start tap, as the
lines 1 and 2 load the stop tap, so both taps of a
stage carry three; the stop taps leave as ports} -400 -640 0 0 0.2 0.2 {}
C {arbiter_dummy.sym} 250 -170 0 0 {name=xd1a}
C {lab_pin.sym} 190 -170 0 0 {name=l400 lab=ys1}
C {lab_pin.sym} 250 -210 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 250 -130 0 0 {name=l402 lab=VSS}
C {arbiter_dummy.sym} 250 -110 0 0 {name=xd1b}
C {lab_pin.sym} 190 -110 0 0 {name=l403 lab=ys1}
C {lab_pin.sym} 250 -150 0 0 {name=l404 lab=VDD}
C {lab_pin.sym} 250 -70 0 0 {name=l405 lab=VSS}
C {arbiter_dummy.sym} 550 -170 0 0 {name=xd2a}
C {lab_pin.sym} 490 -170 0 0 {name=l406 lab=ys2}
C {lab_pin.sym} 550 -210 0 0 {name=l407 lab=VDD}
C {lab_pin.sym} 550 -130 0 0 {name=l408 lab=VSS}
C {arbiter_dummy.sym} 550 -110 0 0 {name=xd2b}
C {lab_pin.sym} 490 -110 0 0 {name=l409 lab=ys2}
C {lab_pin.sym} 550 -150 0 0 {name=l410 lab=VDD}
C {lab_pin.sym} 550 -70 0 0 {name=l411 lab=VSS}
C {arbiter_dummy.sym} 850 -170 0 0 {name=xd3a}
C {lab_pin.sym} 790 -170 0 0 {name=l412 lab=ys3}
C {lab_pin.sym} 850 -210 0 0 {name=l413 lab=VDD}
C {lab_pin.sym} 850 -130 0 0 {name=l414 lab=VSS}
C {arbiter_dummy.sym} 850 -110 0 0 {name=xd3b}
C {lab_pin.sym} 790 -110 0 0 {name=l415 lab=ys3}
C {lab_pin.sym} 850 -150 0 0 {name=l416 lab=VDD}
C {lab_pin.sym} 850 -70 0 0 {name=l417 lab=VSS}
C {arbiter_dummy.sym} 1150 -170 0 0 {name=xd4a}
C {lab_pin.sym} 1090 -170 0 0 {name=l418 lab=ys4}
C {lab_pin.sym} 1150 -210 0 0 {name=l419 lab=VDD}
C {lab_pin.sym} 1150 -130 0 0 {name=l420 lab=VSS}
C {arbiter_dummy.sym} 1150 -110 0 0 {name=xd4b}
C {lab_pin.sym} 1090 -110 0 0 {name=l421 lab=ys4}
C {lab_pin.sym} 1150 -150 0 0 {name=l422 lab=VDD}
C {lab_pin.sym} 1150 -70 0 0 {name=l423 lab=VSS}
C {arbiter_dummy.sym} 1450 -170 0 0 {name=xd5a}
C {lab_pin.sym} 1390 -170 0 0 {name=l424 lab=ys5}
C {lab_pin.sym} 1450 -210 0 0 {name=l425 lab=VDD}
C {lab_pin.sym} 1450 -130 0 0 {name=l426 lab=VSS}
C {arbiter_dummy.sym} 1450 -110 0 0 {name=xd5b}
C {lab_pin.sym} 1390 -110 0 0 {name=l427 lab=ys5}
C {lab_pin.sym} 1450 -150 0 0 {name=l428 lab=VDD}
C {lab_pin.sym} 1450 -70 0 0 {name=l429 lab=VSS}
C {arbiter_dummy.sym} 1750 -170 0 0 {name=xd6a}
C {lab_pin.sym} 1690 -170 0 0 {name=l430 lab=ys6}
C {lab_pin.sym} 1750 -210 0 0 {name=l431 lab=VDD}
C {lab_pin.sym} 1750 -130 0 0 {name=l432 lab=VSS}
C {arbiter_dummy.sym} 1750 -110 0 0 {name=xd6b}
C {lab_pin.sym} 1690 -110 0 0 {name=l433 lab=ys6}
C {lab_pin.sym} 1750 -150 0 0 {name=l434 lab=VDD}
C {lab_pin.sym} 1750 -70 0 0 {name=l435 lab=VSS}
C {arbiter_dummy.sym} 2050 -170 0 0 {name=xd7a}
C {lab_pin.sym} 1990 -170 0 0 {name=l436 lab=ys7}
C {lab_pin.sym} 2050 -210 0 0 {name=l437 lab=VDD}
C {lab_pin.sym} 2050 -130 0 0 {name=l438 lab=VSS}
C {arbiter_dummy.sym} 2050 -110 0 0 {name=xd7b}
C {lab_pin.sym} 1990 -110 0 0 {name=l439 lab=ys7}
C {lab_pin.sym} 2050 -150 0 0 {name=l440 lab=VDD}
C {lab_pin.sym} 2050 -70 0 0 {name=l441 lab=VSS}
C {arbiter_dummy.sym} 2350 -170 0 0 {name=xd8a}
C {lab_pin.sym} 2290 -170 0 0 {name=l442 lab=ys8}
C {lab_pin.sym} 2350 -210 0 0 {name=l443 lab=VDD}
C {lab_pin.sym} 2350 -130 0 0 {name=l444 lab=VSS}
C {arbiter_dummy.sym} 2350 -110 0 0 {name=xd8b}
C {lab_pin.sym} 2290 -110 0 0 {name=l445 lab=ys8}
C {lab_pin.sym} 2350 -150 0 0 {name=l446 lab=VDD}
C {lab_pin.sym} 2350 -70 0 0 {name=l447 lab=VSS}
T {rail switches: RL opens VP of every driver of a row} -400 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -300 0 0 {name=M1[3:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -270 0 0 {name=l209 lab=vps}
C {lab_pin.sym} -470 -300 0 0 {name=l210 lab=RL}
C {lab_pin.sym} -430 -330 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} -430 -300 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 300 0 0 {name=M2[3:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 330 0 0 {name=l213 lab=vpp}
C {lab_pin.sym} -470 300 0 0 {name=l214 lab=RL}
C {lab_pin.sym} -430 270 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} -430 300 0 0 {name=l216 lab=VDD}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=SIN}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=PIN}
C {opin.sym} -600 -320 0 0 {name=p3 lab=SOUT}
C {opin.sym} -600 -280 0 0 {name=p4 lab=POUT}
C {opin.sym} -600 -240 0 0 {name=p5 lab=TS1}
C {opin.sym} -600 -200 0 0 {name=p6 lab=TS2}
C {opin.sym} -600 -160 0 0 {name=p7 lab=TS3}
C {opin.sym} -600 -120 0 0 {name=p8 lab=TS4}
C {opin.sym} -600 -80 0 0 {name=p9 lab=TS5}
C {opin.sym} -600 -40 0 0 {name=p10 lab=TS6}
C {opin.sym} -600 0 0 0 {name=p11 lab=TS7}
C {opin.sym} -600 40 0 0 {name=p12 lab=TS8}
C {opin.sym} -600 80 0 0 {name=p13 lab=TR1}
C {opin.sym} -600 120 0 0 {name=p14 lab=TR2}
C {opin.sym} -600 160 0 0 {name=p15 lab=TR3}
C {opin.sym} -600 200 0 0 {name=p16 lab=TR4}
C {opin.sym} -600 240 0 0 {name=p17 lab=TR5}
C {opin.sym} -600 280 0 0 {name=p18 lab=TR6}
C {opin.sym} -600 320 0 0 {name=p19 lab=TR7}
C {opin.sym} -600 360 0 0 {name=p20 lab=TR8}
C {opin.sym} -750 -240 0 0 {name=p24 lab=TP1}
C {opin.sym} -750 -200 0 0 {name=p25 lab=TP2}
C {opin.sym} -750 -160 0 0 {name=p26 lab=TP3}
C {opin.sym} -750 -120 0 0 {name=p27 lab=TP4}
C {opin.sym} -750 -80 0 0 {name=p28 lab=TP5}
C {opin.sym} -750 -40 0 0 {name=p29 lab=TP6}
C {opin.sym} -750 0 0 0 {name=p30 lab=TP7}
C {opin.sym} -750 40 0 0 {name=p31 lab=TP8}
C {ipin.sym} -600 400 0 0 {name=p21 lab=RL}
C {iopin.sym} -600 440 0 0 {name=p22 lab=VDD}
C {iopin.sym} -600 480 0 0 {name=p23 lab=VSS}
