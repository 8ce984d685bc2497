v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 50 80 50 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ref dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=fdiv dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=rst dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=up dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=upb dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=dn dir=out}
B 5 77.5 17.5 82.5 22.5 {name=dnb dir=out}
B 5 77.5 47.5 82.5 52.5 {name=late dir=out}
T {ref} -55 -47 0 0 0.15 0.15 {}
T {fdiv} -55 -7 0 0 0.15 0.15 {}
T {rst} -55 33 0 0 0.15 0.15 {}
T {up} 35 -57 0 0 0.15 0.15 {}
T {upb} 30 -37 0 0 0.15 0.15 {}
T {dn} 35 -7 0 0 0.15 0.15 {}
T {dnb} 30 13 0 0 0.15 0.15 {}
T {late} 28 43 0 0 0.15 0.15 {}
T {@symname} -50 -90 0 0 0.2 0.2 {}
T {@name} -50 75 0 0 0.2 0.2 {}
