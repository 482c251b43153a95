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
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=S dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=R dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=TS dir=out}
B 5 77.5 17.5 82.5 22.5 {name=TR dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {S} -55 -26 0 0 0.2 0.2 {}
T {R} -55 14 0 0 0.2 0.2 {}
T {TS} 30 -26 0 0 0.2 0.2 {}
T {TR} 30 14 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -40 0 0 0.2 0.2 {}
