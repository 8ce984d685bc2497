v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_ptat: PTAT current (weak-inversion beta multiplier) with start-up.
Sources iptat into the ring's tail: at fixed current the ring runs ~17 % faster at 125 C than at -40 C,
so the PTAT term is taken off the pair's current to cancel that drift.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p3 lab=iptat}
C {pfet.sym} 100 100 0 0 {name=N1 model=pmos_rvt nfin=1 m=2}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=pb}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {mirror diode} 160 145 0 0 0.2 0.2 {}
C {pfet.sym} 550 100 0 0 {name=N2 model=pmos_rvt nfin=1 m=2}
C {lab_pin.sym} 570 130 0 1 {name=l5 lab=nb}
C {lab_pin.sym} 530 100 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 570 70 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 570 100 0 1 {name=l8 lab=vdd}
T {mirror: forces equal branch currents} 610 145 0 0 0.2 0.2 {}
C {nfet.sym} 1000 100 0 0 {name=N3 model=nmos_rvt nfin=1 m=2}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=vss}
T {diode: 2 fins} 1060 145 0 0 0.2 0.2 {}
C {nfet.sym} 1450 100 0 0 {name=N4 model=nmos_rvt nfin=1 m=16}
C {lab_pin.sym} 1470 70 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 1430 100 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1470 130 0 1 {name=l15 lab=sr}
C {lab_pin.sym} 1470 100 0 1 {name=l16 lab=vss}
T {K = 8: dVgs = n Vt ln K across R1 (PTAT), N4 in weak inversion} 1510 145 0 0 0.2 0.2 {}
C {res.sym} 100 360 0 0 {name=R1 value=\{30k*rscale\} m=1}
C {lab_pin.sym} 100 330 0 1 {name=l17 lab=sr}
C {lab_pin.sym} 100 390 0 1 {name=l18 lab=vss}
T {sets Ic = n Vt ln K / R1 ~ 2 uA at 25 C} 130 405 0 0 0.2 0.2 {}
C {pfet.sym} 550 360 0 0 {name=N5 model=pmos_rvt nfin=1 m=40}
C {lab_pin.sym} 570 390 0 1 {name=l19 lab=iptat}
C {lab_pin.sym} 530 360 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 570 330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 570 360 0 1 {name=l22 lab=vdd}
T {output: 40/2 of the core current (~37 uA at -40 C, ~66 uA at 125 C), sourced into the
tail: taken off the pair, it cancels most of the ring's +17 % hot at fixed current} 610 405 0 0 0.2 0.2 {}
C {res.sym} 1000 360 0 0 {name=R2 value=\{500k*rscale\} m=1}
C {lab_pin.sym} 1000 330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1000 390 0 1 {name=l24 lab=su}
T {start-up pull-up, ~1 uA} 1030 405 0 0 0.2 0.2 {}
C {nfet.sym} 1450 360 0 0 {name=N6 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1470 330 0 1 {name=l25 lab=su}
C {lab_pin.sym} 1430 360 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 1470 390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1470 360 0 1 {name=l28 lab=vss}
T {start-up sense: core on pulls su low} 1510 405 0 0 0.2 0.2 {}
C {nfet.sym} 100 620 0 0 {name=N7 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 120 590 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 80 620 0 0 {name=l30 lab=su}
C {lab_pin.sym} 120 650 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 620 0 1 {name=l32 lab=vss}
T {start-up kick: su high pulls pb low} 160 665 0 0 0.2 0.2 {}
C {capa.sym} 550 620 0 0 {name=C1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 550 590 0 1 {name=l33 lab=pb}
C {lab_pin.sym} 550 650 0 1 {name=l34 lab=vss}
T {wire load of pb} 580 665 0 0 0.2 0.2 {}
C {capa.sym} 1000 620 0 0 {name=C2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 590 0 1 {name=l35 lab=nb}
C {lab_pin.sym} 1000 650 0 1 {name=l36 lab=vss}
T {wire load of nb} 1030 665 0 0 0.2 0.2 {}
C {capa.sym} 1450 620 0 0 {name=C3 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 590 0 1 {name=l37 lab=sr}
C {lab_pin.sym} 1450 650 0 1 {name=l38 lab=vss}
T {wire load of sr} 1480 665 0 0 0.2 0.2 {}
C {capa.sym} 100 880 0 0 {name=C4 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 850 0 1 {name=l39 lab=su}
C {lab_pin.sym} 100 910 0 1 {name=l40 lab=vss}
T {wire load of su} 130 925 0 0 0.2 0.2 {}
