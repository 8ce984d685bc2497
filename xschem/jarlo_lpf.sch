v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_lpf: third-order passive loop filter, ideal R and C with the corner's rscale and cscale.
vc2 is C2's plate so the calibration tap can precharge it.} 0 -320 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vcp}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vc2}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {res.sym} 100 100 0 0 {name=R2 value=\{10k*rscale\} m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=vcp}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=vc2}
T {I_cp R2 = 2 pi N f_c / Kvco = 1.2 V at 120 uA (architecture, DR-1)} 140 80 0 0 0.15 0.15 {}
C {capa.sym} 620 100 0 0 {name=C2 value=\{17p*cscale\} m=1}
C {lab_pin.sym} 620 70 0 1 {name=l3 lab=vc2}
C {lab_pin.sym} 620 130 0 1 {name=l4 lab=vss}
T {zero at f_c/7 with R2; vc2 is its plate, the tap precharges it} 660 80 0 0 0.15 0.15 {}
C {capa.sym} 1140 100 0 0 {name=C1 value=\{0.22p*cscale\} m=1}
C {lab_pin.sym} 1140 70 0 1 {name=l5 lab=vcp}
C {lab_pin.sym} 1140 130 0 1 {name=l6 lab=vss}
T {C2/(C1+C3) >= 50 keeps the phase peak (DR-3)} 1180 80 0 0 0.15 0.15 {}
C {res.sym} 1660 100 0 0 {name=R3 value=\{6.5k*rscale\} m=1}
C {lab_pin.sym} 1660 70 0 1 {name=l7 lab=vcp}
C {lab_pin.sym} 1660 130 0 1 {name=l8 lab=vctrl}
T {R3 C3 pole 223 MHz = 30.5 f_c at f_c 7.3 MHz (plan: >= 30 f_c): third-order ripple filtering} 1700 80 0 0 0.15 0.15 {}
C {capa.sym} 100 300 0 0 {name=C3 value=\{0.11p*cscale\} m=1}
C {lab_pin.sym} 100 270 0 1 {name=l9 lab=vctrl}
C {lab_pin.sym} 100 330 0 1 {name=l10 lab=vss}
T {C3 <= C1/2 so it does not flatten the phase peak (DR-3)} 140 280 0 0 0.15 0.15 {}
T {wire load of every local net, 0.15 fF each} 100 510 0 0 0.2 0.2 {}
