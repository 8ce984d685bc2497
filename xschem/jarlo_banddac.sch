v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_banddac: 6-bit binary current DAC (plus an always-on base) sinking the ring's tail at ib.
Own reference: (VDD - Vgs)/RR into a diode; mirror gates RC filtered.} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p3 lab=b0}
C {iopin.sym} -300 90 0 0 {name=p4 lab=b1}
C {iopin.sym} -300 120 0 0 {name=p5 lab=b2}
C {iopin.sym} -300 150 0 0 {name=p6 lab=b3}
C {iopin.sym} -300 180 0 0 {name=p7 lab=b4}
C {iopin.sym} -300 210 0 0 {name=p8 lab=b5}
C {iopin.sym} -300 240 0 0 {name=p9 lab=ib}
C {res.sym} 100 100 0 0 {name=RR value=\{15k*rscale\} m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=nref}
T {reference: (VDD - Vgs)/RR, ~22 uA at tt. Not a PMOS at full Vsg: that reference moved 2.6x
from ss 125 C to ff -40 C; this one moves with R (+-20 %%) and 1.25x ff/ss (the ring's f at a fixed
current is nearly process-free, +17 %% hot)} 130 145 0 0 0.2 0.2 {}
C {nfet.sym} 550 100 0 0 {name=N0 model=nmos_slvt nfin=1 m=6}
C {lab_pin.sym} 570 70 0 1 {name=l3 lab=nref}
C {lab_pin.sym} 530 100 0 0 {name=l4 lab=nref}
C {lab_pin.sym} 570 130 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 570 100 0 1 {name=l6 lab=vss}
T {reference diode: 6 units of 1 fin, slvt (low Vgs: more of VDD across RR, less spread);
LSB = Iref/6 ~ 3.7 uA at tt, ~1.2 % of f at 4 GHz} 610 145 0 0 0.2 0.2 {}
C {res.sym} 1000 100 0 0 {name=R2 value=\{200k*rscale\} m=1}
C {lab_pin.sym} 1000 70 0 1 {name=l7 lab=nref}
C {lab_pin.sym} 1000 130 0 1 {name=l8 lab=ng}
T {bias filter R: corner 1/(2 pi R2 C1) ~ 4 MHz at tt, < 6.5 MHz at ff} 1030 145 0 0 0.2 0.2 {}
C {capa.sym} 1450 100 0 0 {name=C1 value=\{200f*cscale\} m=1}
C {lab_pin.sym} 1450 70 0 1 {name=l9 lab=ng}
C {lab_pin.sym} 1450 130 0 1 {name=l10 lab=vss}
T {bias filter C: holds the mirror gates} 1480 145 0 0 0.2 0.2 {}
C {nfet.sym} 100 360 0 0 {name=NSB model=nmos_slvt nfin=1 m=36}
C {lab_pin.sym} 120 330 0 1 {name=l11 lab=ib}
C {lab_pin.sym} 80 360 0 0 {name=l12 lab=ng}
C {lab_pin.sym} 120 390 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 120 360 0 1 {name=l14 lab=vss}
T {base: 36 units, always on: band 0 at ~2.3 GHz (tt), still running at ss -40 C
rscale 1.2 (1.7 GHz); it also carries the control and PTAT currents sourced into the tail} 160 405 0 0 0.2 0.2 {}
C {nfet.sym} 550 360 0 0 {name=NS0 model=nmos_slvt nfin=1 m=1}
C {lab_pin.sym} 570 330 0 1 {name=l15 lab=x0}
C {lab_pin.sym} 530 360 0 0 {name=l16 lab=ng}
C {lab_pin.sym} 570 390 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 570 360 0 1 {name=l18 lab=vss}
T {bit 0 source: 1 units of 1 fin (binary: monotonic), mirrored from N0} 610 405 0 0 0.2 0.2 {}
C {nfet.sym} 1000 360 0 0 {name=NW0 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1020 330 0 1 {name=l19 lab=ib}
C {lab_pin.sym} 980 360 0 0 {name=l20 lab=b0}
C {lab_pin.sym} 1020 390 0 1 {name=l21 lab=x0}
C {lab_pin.sym} 1020 360 0 1 {name=l22 lab=vss}
T {bit 0 switch: 2 times the source's fins, a small drop at the low tail (ss -40 C)} 1060 405 0 0 0.2 0.2 {}
C {nfet.sym} 1450 360 0 0 {name=NS1 model=nmos_slvt nfin=1 m=2}
C {lab_pin.sym} 1470 330 0 1 {name=l23 lab=x1}
C {lab_pin.sym} 1430 360 0 0 {name=l24 lab=ng}
C {lab_pin.sym} 1470 390 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1470 360 0 1 {name=l26 lab=vss}
T {bit 1 source: 2 units of 1 fin (binary: monotonic), mirrored from N0} 1510 405 0 0 0.2 0.2 {}
C {nfet.sym} 100 620 0 0 {name=NW1 model=nmos_rvt nfin=2 m=2}
C {lab_pin.sym} 120 590 0 1 {name=l27 lab=ib}
C {lab_pin.sym} 80 620 0 0 {name=l28 lab=b1}
C {lab_pin.sym} 120 650 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 120 620 0 1 {name=l30 lab=vss}
T {bit 1 switch: 2 times the source's fins, a small drop at the low tail (ss -40 C)} 160 665 0 0 0.2 0.2 {}
C {nfet.sym} 550 620 0 0 {name=NS2 model=nmos_slvt nfin=1 m=4}
C {lab_pin.sym} 570 590 0 1 {name=l31 lab=x2}
C {lab_pin.sym} 530 620 0 0 {name=l32 lab=ng}
C {lab_pin.sym} 570 650 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 570 620 0 1 {name=l34 lab=vss}
T {bit 2 source: 4 units of 1 fin (binary: monotonic), mirrored from N0} 610 665 0 0 0.2 0.2 {}
C {nfet.sym} 1000 620 0 0 {name=NW2 model=nmos_rvt nfin=2 m=4}
C {lab_pin.sym} 1020 590 0 1 {name=l35 lab=ib}
C {lab_pin.sym} 980 620 0 0 {name=l36 lab=b2}
C {lab_pin.sym} 1020 650 0 1 {name=l37 lab=x2}
C {lab_pin.sym} 1020 620 0 1 {name=l38 lab=vss}
T {bit 2 switch: 2 times the source's fins, a small drop at the low tail (ss -40 C)} 1060 665 0 0 0.2 0.2 {}
C {nfet.sym} 1450 620 0 0 {name=NS3 model=nmos_slvt nfin=1 m=8}
C {lab_pin.sym} 1470 590 0 1 {name=l39 lab=x3}
C {lab_pin.sym} 1430 620 0 0 {name=l40 lab=ng}
C {lab_pin.sym} 1470 650 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1470 620 0 1 {name=l42 lab=vss}
T {bit 3 source: 8 units of 1 fin (binary: monotonic), mirrored from N0} 1510 665 0 0 0.2 0.2 {}
C {nfet.sym} 100 880 0 0 {name=NW3 model=nmos_rvt nfin=2 m=8}
C {lab_pin.sym} 120 850 0 1 {name=l43 lab=ib}
C {lab_pin.sym} 80 880 0 0 {name=l44 lab=b3}
C {lab_pin.sym} 120 910 0 1 {name=l45 lab=x3}
C {lab_pin.sym} 120 880 0 1 {name=l46 lab=vss}
T {bit 3 switch: 2 times the source's fins, a small drop at the low tail (ss -40 C)} 160 925 0 0 0.2 0.2 {}
C {nfet.sym} 550 880 0 0 {name=NS4 model=nmos_slvt nfin=1 m=16}
C {lab_pin.sym} 570 850 0 1 {name=l47 lab=x4}
C {lab_pin.sym} 530 880 0 0 {name=l48 lab=ng}
C {lab_pin.sym} 570 910 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 570 880 0 1 {name=l50 lab=vss}
T {bit 4 source: 16 units of 1 fin (binary: monotonic), mirrored from N0} 610 925 0 0 0.2 0.2 {}
C {nfet.sym} 1000 880 0 0 {name=NW4 model=nmos_rvt nfin=2 m=16}
C {lab_pin.sym} 1020 850 0 1 {name=l51 lab=ib}
C {lab_pin.sym} 980 880 0 0 {name=l52 lab=b4}
C {lab_pin.sym} 1020 910 0 1 {name=l53 lab=x4}
C {lab_pin.sym} 1020 880 0 1 {name=l54 lab=vss}
T {bit 4 switch: 2 times the source's fins, a small drop at the low tail (ss -40 C)} 1060 925 0 0 0.2 0.2 {}
C {nfet.sym} 1450 880 0 0 {name=NS5 model=nmos_slvt nfin=1 m=32}
C {lab_pin.sym} 1470 850 0 1 {name=l55 lab=x5}
C {lab_pin.sym} 1430 880 0 0 {name=l56 lab=ng}
C {lab_pin.sym} 1470 910 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1470 880 0 1 {name=l58 lab=vss}
T {bit 5 source: 32 units of 1 fin (binary: monotonic), mirrored from N0} 1510 925 0 0 0.2 0.2 {}
C {nfet.sym} 100 1140 0 0 {name=NW5 model=nmos_rvt nfin=2 m=32}
C {lab_pin.sym} 120 1110 0 1 {name=l59 lab=ib}
C {lab_pin.sym} 80 1140 0 0 {name=l60 lab=b5}
C {lab_pin.sym} 120 1170 0 1 {name=l61 lab=x5}
C {lab_pin.sym} 120 1140 0 1 {name=l62 lab=vss}
T {bit 5 switch: 2 times the source's fins, a small drop at the low tail (ss -40 C)} 160 1185 0 0 0.2 0.2 {}
C {capa.sym} 550 1140 0 0 {name=CW0 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 550 1110 0 1 {name=l63 lab=x0}
C {lab_pin.sym} 550 1170 0 1 {name=l64 lab=vss}
T {wire load of x0} 580 1185 0 0 0.2 0.2 {}
C {capa.sym} 1000 1140 0 0 {name=CW1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 1110 0 1 {name=l65 lab=x1}
C {lab_pin.sym} 1000 1170 0 1 {name=l66 lab=vss}
T {wire load of x1} 1030 1185 0 0 0.2 0.2 {}
C {capa.sym} 1450 1140 0 0 {name=CW2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 1110 0 1 {name=l67 lab=x2}
C {lab_pin.sym} 1450 1170 0 1 {name=l68 lab=vss}
T {wire load of x2} 1480 1185 0 0 0.2 0.2 {}
C {capa.sym} 100 1400 0 0 {name=CW3 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 1370 0 1 {name=l69 lab=x3}
C {lab_pin.sym} 100 1430 0 1 {name=l70 lab=vss}
T {wire load of x3} 130 1445 0 0 0.2 0.2 {}
C {capa.sym} 550 1400 0 0 {name=CW4 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 550 1370 0 1 {name=l71 lab=x4}
C {lab_pin.sym} 550 1430 0 1 {name=l72 lab=vss}
T {wire load of x4} 580 1445 0 0 0.2 0.2 {}
C {capa.sym} 1000 1400 0 0 {name=CW5 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 1370 0 1 {name=l73 lab=x5}
C {lab_pin.sym} 1000 1430 0 1 {name=l74 lab=vss}
T {wire load of x5} 1030 1445 0 0 0.2 0.2 {}
C {capa.sym} 1450 1400 0 0 {name=CW6 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 1370 0 1 {name=l75 lab=nref}
C {lab_pin.sym} 1450 1430 0 1 {name=l76 lab=vss}
T {wire load of nref} 1480 1445 0 0 0.2 0.2 {}
C {capa.sym} 100 1660 0 0 {name=CW7 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 1630 0 1 {name=l77 lab=ng}
C {lab_pin.sym} 100 1690 0 1 {name=l78 lab=vss}
T {wire load of ng} 130 1705 0 0 0.2 0.2 {}
