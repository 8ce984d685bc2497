v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_obuf: two-inverter buffer from a ring node to full swing into the driver's first stage (INVx4_ASAP7_75t_R).
Every ring node sees one identical first stage, so the four phases are loaded alike.} 0 -300 0 0 0.3 0.3 {}
T {first stage: the ring's load; nfin 2 m 1 keeps
the node light (about 0.1 fF) so the ring holds 4.5 GHz} 60 -200 0 0 0.2 0.2 {}
T {second stage: 3x the first, drives one INVx4
(about 0.6 fF) with edges under 15 ps} 360 -200 0 0 0.2 0.2 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=in}
C {iopin.sym} -200 -170 0 0 {name=p4 lab=out}
C {pfet.sym} 100 -100 0 0 {name=N1 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 80 -100 0 0 {name=l1 lab=in}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -70 0 1 {name=l4 lab=mid}
C {nfet.sym} 100 0 0 0 {name=N2 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 80 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 120 -30 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 120 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 30 0 1 {name=l8 lab=vss}
C {pfet.sym} 400 -100 0 0 {name=N3 model=pmos_rvt nfin=2 m=3}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 420 -130 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=l12 lab=out}
C {nfet.sym} 400 0 0 0 {name=N4 model=nmos_rvt nfin=2 m=3}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 420 -30 0 1 {name=l14 lab=out}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 30 0 1 {name=l16 lab=vss}
T {wire load of the local net} 220 60 0 0 0.2 0.2 {}
C {capa.sym} 250 130 0 0 {name=C1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 250 100 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 250 160 0 1 {name=l18 lab=vss}
