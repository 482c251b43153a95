v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 4 -40 -20 40 20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=S dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {S} -35 -6 0 0 0.2 0.2 {}
T {@symname} -30 -15 0 0 0.15 0.15 {}
T {@name} 45 -30 0 0 0.2 0.2 {}
