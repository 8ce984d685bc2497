v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -260 80 -260 {}
L 4 80 -260 80 260 {}
L 4 80 260 -80 260 {}
L 4 -80 260 -80 -260 {}
L 4 0 -280 0 -260 {}
B 5 -2.5 -282.5 2.5 -277.5 {name=vdd dir=inout}
L 4 0 260 0 280 {}
B 5 -2.5 277.5 2.5 282.5 {name=vss dir=inout}
L 4 -100 -200 -80 -200 {}
T {ck90} -75 -208 0 0 0.15 0.15 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=ck90 dir=in}
L 4 -100 -140 -80 -140 {}
T {ck} -75 -148 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=ck dir=in}
L 4 -100 -80 -80 -80 {}
T {en} -75 -88 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=en dir=in}
L 4 -100 -20 -80 -20 {}
T {clr} -75 -28 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clr dir=in}
L 4 80 -240 100 -240 {}
T {q0} 75 -248 0 1 0.15 0.15 {}
B 5 97.5 -242.5 102.5 -237.5 {name=q0 dir=out}
L 4 80 -215 100 -215 {}
T {q1} 75 -223 0 1 0.15 0.15 {}
B 5 97.5 -217.5 102.5 -212.5 {name=q1 dir=out}
L 4 80 -190 100 -190 {}
T {q2} 75 -198 0 1 0.15 0.15 {}
B 5 97.5 -192.5 102.5 -187.5 {name=q2 dir=out}
L 4 80 -165 100 -165 {}
T {q3} 75 -173 0 1 0.15 0.15 {}
B 5 97.5 -167.5 102.5 -162.5 {name=q3 dir=out}
L 4 80 -140 100 -140 {}
T {q4} 75 -148 0 1 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=q4 dir=out}
L 4 80 -115 100 -115 {}
T {q5} 75 -123 0 1 0.15 0.15 {}
B 5 97.5 -117.5 102.5 -112.5 {name=q5 dir=out}
L 4 80 -90 100 -90 {}
T {q6} 75 -98 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=q6 dir=out}
L 4 80 -65 100 -65 {}
T {q7} 75 -73 0 1 0.15 0.15 {}
B 5 97.5 -67.5 102.5 -62.5 {name=q7 dir=out}
L 4 80 -40 100 -40 {}
T {q8} 75 -48 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=q8 dir=out}
L 4 80 -15 100 -15 {}
T {q9} 75 -23 0 1 0.15 0.15 {}
B 5 97.5 -17.5 102.5 -12.5 {name=q9 dir=out}
L 4 80 10 100 10 {}
T {q10} 75 2 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=q10 dir=out}
L 4 80 35 100 35 {}
T {qs0} 75 27 0 1 0.15 0.15 {}
B 5 97.5 32.5 102.5 37.5 {name=qs0 dir=out}
L 4 80 60 100 60 {}
T {qs1} 75 52 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=qs1 dir=out}
L 4 80 85 100 85 {}
T {qe0} 75 77 0 1 0.15 0.15 {}
B 5 97.5 82.5 102.5 87.5 {name=qe0 dir=out}
L 4 80 110 100 110 {}
T {qe1} 75 102 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=qe1 dir=out}
T {@symname} -70 -290 0 0 0.2 0.2 {}
T {@name} -70 265 0 0 0.2 0.2 {}
