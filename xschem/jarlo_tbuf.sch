v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_tbuf: tap buffer from a ring node to the divider and the calibration counter. One sits on each of the
four ring nodes (identical, the unused ones as dummies), so every node carries the same load: one jarlo_obuf
and one jarlo_tbuf (WL-6). Two inverters, non-inverting: t0 is in phase with n0. Its own offset only moves the
divider's and counter's clock by a fixed delay, so its first stage is small and adds little to the ring node.} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=in}
C {iopin.sym} -200 -170 0 0 {name=p4 lab=out}
C {pfet.sym} 100 -100 0 0 {name=N1 model=pmos_rvt nfin=1 m=6}
C {lab_pin.sym} 80 -100 0 0 {name=l1a lab=in}
C {lab_pin.sym} 120 -130 0 1 {name=l1b lab=vdd}
C {lab_pin.sym} 120 -100 0 1 {name=l1c lab=vdd}
C {lab_pin.sym} 120 -70 0 1 {name=l1d lab=mid}
C {nfet.sym} 100 0 0 0 {name=N2 model=nmos_rvt nfin=1 m=6}
C {lab_pin.sym} 80 0 0 0 {name=l1e lab=in}
C {lab_pin.sym} 120 -30 0 1 {name=l1f lab=mid}
C {lab_pin.sym} 120 0 0 1 {name=l1g lab=vss}
C {lab_pin.sym} 120 30 0 1 {name=l1h lab=vss}
T {first stage: 6 fingers of 1 fin (P and N),
tripled with the ring cell so that every node's
load scales with it; 12 fins on the ring node} 160 -160 0 0 0.2 0.2 {}
T {first stage N: matched to N1} 160 40 0 0 0.2 0.2 {}
C {pfet.sym} 520 -100 0 0 {name=N3 model=pmos_rvt nfin=2 m=4}
C {lab_pin.sym} 500 -100 0 0 {name=l3a lab=mid}
C {lab_pin.sym} 540 -130 0 1 {name=l3b lab=vdd}
C {lab_pin.sym} 540 -100 0 1 {name=l3c lab=vdd}
C {lab_pin.sym} 540 -70 0 1 {name=l3d lab=out}
C {nfet.sym} 520 0 0 0 {name=N4 model=nmos_rvt nfin=2 m=4}
C {lab_pin.sym} 500 0 0 0 {name=l3e lab=mid}
C {lab_pin.sym} 540 -30 0 1 {name=l3f lab=out}
C {lab_pin.sym} 540 0 0 1 {name=l3g lab=vss}
C {lab_pin.sym} 540 30 0 1 {name=l3h lab=vss}
T {second stage: 4x2 fins drive the prescaler's clock
(about 26 fins) and the counter's clock gate} 580 -160 0 0 0.2 0.2 {}
T {second stage N: matched to N3} 580 40 0 0 0.2 0.2 {}
C {capa.sym} 250 200 0 0 {name=C1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 250 170 0 1 {name=lc1a lab=mid}
C {lab_pin.sym} 250 230 0 1 {name=lc1b lab=vss}
T {wire load of mid} 270 190 0 0 0.2 0.2 {}
