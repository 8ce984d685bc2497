v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vdd dir=inout}
T {vdd} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
T {vss} -75 -6 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=iptat dir=out}
T {iptat} 75 14 0 1 0.2 0.2 {}
T {@symname} -60 -60 0 0 0.2 0.2 {}
T {@name} -60 45 0 0 0.2 0.2 {}
