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
L 4 60 -30 80 -30 {}
L 4 60 -15 80 -15 {}
L 4 60 0 80 0 {}
L 4 60 15 80 15 {}
L 4 60 30 80 30 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RB dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=OUT0 dir=out}
B 5 77.5 -17.5 82.5 -12.5 {name=OUT1 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=OUT2 dir=out}
B 5 77.5 12.5 82.5 17.5 {name=OUT3 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=OUT4 dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {IN} -55 -26 0 0 0.2 0.2 {}
T {RB} -55 14 0 0 0.2 0.2 {}
T {OUT0} 22 -36 0 0 0.15 0.15 {}
T {OUT1} 22 -21 0 0 0.15 0.15 {}
T {OUT2} 22 -6 0 0 0.15 0.15 {}
T {OUT3} 22 9 0 0 0.15 0.15 {}
T {OUT4} 22 24 0 0 0.15 0.15 {}
T {@symname} -50 24 0 0 0.2 0.2 {}
T {@name} 65 -40 0 0 0.2 0.2 {}
