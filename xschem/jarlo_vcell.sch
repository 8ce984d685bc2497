v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_vcell: differential delay cell of the two-stage ring.
NMOS pair, cross-coupled PMOS load, a control transistor on vc adding tail current (the pair's gm);
the band DAC sinks the tail at ib (shared by both cells), the PTAT term is sourced into it.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p3 lab=inp}
C {iopin.sym} -300 90 0 0 {name=p4 lab=inn}
C {iopin.sym} -300 120 0 0 {name=p5 lab=outp}
C {iopin.sym} -300 150 0 0 {name=p6 lab=outn}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vc}
C {iopin.sym} -300 210 0 0 {name=p8 lab=ib}
C {nfet.sym} 100 100 0 0 {name=N1 model=nmos_rvt nfin=12 m=12}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=outn}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
T {pair: 12x12 fins; its drain and gate load sets f/I so that the
lowest band at ss -40 C (1.6 GHz) still runs; 12 fingers for quadrature} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 550 100 0 0 {name=N2 model=nmos_rvt nfin=12 m=12}
C {lab_pin.sym} 570 70 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 530 100 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 570 130 0 1 {name=l7 lab=ib}
C {lab_pin.sym} 570 100 0 1 {name=l8 lab=vss}
T {pair: matched to N1} 610 145 0 0 0.2 0.2 {}
C {pfet.sym} 1000 100 0 0 {name=N3 model=pmos_rvt nfin=1 m=3}
C {lab_pin.sym} 1020 130 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 1020 70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=vdd}
T {latch: 3 fins; strong enough for 6 GHz at band 63 (its pull-up
limits the top), weak enough that band 0 never latches up} 1060 145 0 0 0.2 0.2 {}
C {pfet.sym} 1450 100 0 0 {name=N4 model=pmos_rvt nfin=1 m=3}
C {lab_pin.sym} 1470 130 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 1430 100 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 1470 70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1470 100 0 1 {name=l16 lab=vdd}
T {latch: matched to N3} 1510 145 0 0 0.2 0.2 {}
C {nfet.sym} 100 360 0 0 {name=N5 model=nmos_slvt nfin=4 m=1}
C {lab_pin.sym} 120 330 0 1 {name=l17 lab=ib}
C {lab_pin.sym} 80 360 0 0 {name=l18 lab=vc}
C {lab_pin.sym} 120 390 0 1 {name=l19 lab=svc}
C {lab_pin.sym} 120 360 0 1 {name=l20 lab=vss}
T {control: slvt, on across 0.2 V..VDD-0.2 V; R1 degenerates it
so the added tail current (the pair's gm) is linear in vc} 160 405 0 0 0.2 0.2 {}
C {res.sym} 550 360 0 0 {name=R1 value=\{100k*rscale\} m=1}
C {lab_pin.sym} 550 330 0 1 {name=l21 lab=svc}
C {lab_pin.sym} 550 390 0 1 {name=l22 lab=vss}
T {sets Kvco: dI/dvc = 1/(R1+1/gm) a cell (R1 >> 1/gm: linear)} 580 405 0 0 0.2 0.2 {}
C {capa.sym} 1000 360 0 0 {name=C1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 330 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 1000 390 0 1 {name=l24 lab=vss}
T {wire load of outp} 1030 405 0 0 0.2 0.2 {}
C {capa.sym} 1450 360 0 0 {name=C2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 330 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 1450 390 0 1 {name=l26 lab=vss}
T {wire load of outn} 1480 405 0 0 0.2 0.2 {}
C {capa.sym} 100 620 0 0 {name=C3 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 590 0 1 {name=l27 lab=svc}
C {lab_pin.sym} 100 650 0 1 {name=l28 lab=vss}
T {wire load of svc} 130 665 0 0 0.2 0.2 {}
