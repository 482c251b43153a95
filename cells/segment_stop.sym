v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname recw=@recw recl=@recl"
template="name=x1 recw=1.5u recl=0.2u"
}
V {}
S {}
E {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 0 -60 0 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 0 50 0 60 {}
B 4 -60 -40 60 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=TAP dir=out}
B 5 77.5 37.5 82.5 42.5 {name=X dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=RL dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {IN} -55 -26 0 0 0.2 0.2 {}
T {RL} -55 14 0 0 0.2 0.2 {}
T {OUT} 25 -26 0 0 0.2 0.2 {}
T {TAP} 25 14 0 0 0.2 0.2 {}
T {X} 45 34 0 0 0.2 0.2 {}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {VP} 4 -38 0 0 0.15 0.15 {}
T {@name} 65 -40 0 0 0.2 0.2 {}
