v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RST dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=CLKB dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=RB dir=out}
B 5 77.5 37.5 82.5 42.5 {name=RSTB dir=out}
B 5 77.5 57.5 82.5 62.5 {name=RL dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {CLK} -55 -26 0 0 0.2 0.2 {}
T {RST} -55 14 0 0 0.2 0.2 {}
T {CLKB} 17 -46 0 0 0.2 0.2 {}
T {RB} 33 -6 0 0 0.2 0.2 {}
T {RSTB} 17 34 0 0 0.2 0.2 {}
T {RL} 33 54 0 0 0.2 0.2 {}
T {@symname} -50 44 0 0 0.2 0.2 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
