v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -200 140 200 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=SIN dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=PIN dir=in}
B 5 97.5 -182.5 102.5 -177.5 {name=SOUT dir=out}
B 5 97.5 177.5 102.5 182.5 {name=POUT dir=out}
B 5 97.5 -162.5 102.5 -157.5 {name=TS1 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=TS2 dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=TS3 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=TS4 dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=TS5 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=TS6 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=TS7 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=TS8 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=TR1 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=TR2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=TR3 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=TR4 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=TR5 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=TR6 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=TR7 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=TR8 dir=out}
B 5 137.5 -162.5 142.5 -157.5 {name=TP1 dir=out}
B 5 137.5 -142.5 142.5 -137.5 {name=TP2 dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=TP3 dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=TP4 dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=TP5 dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=TP6 dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=TP7 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=TP8 dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=RL dir=in}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {@symname} -60 -5 0 0 0.2 0.2 {}
T {@name} 60 -220 0 0 0.2 0.2 {}
