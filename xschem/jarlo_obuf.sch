v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_obuf: driver-facing output buffer, three inverters from a ring node to full swing into the lane clock
driver's first stage (INVx4_ASAP7_75t_R). It inverts: the ring feeds it the complementary node (n180 for p0), so
the output's rising edge, the one the quadrature is measured on, comes from the ring's fast falling edge
(about 12 mV/ps, NMOS pair) and not its slow rising edge (about 5 mV/ps, PMOS latch): a trip-point offset costs
a third of the time it would through a two-inverter buffer (DR-12). Rise and fall at the output are equal
(about 75 mV/ps at ss); the duty cycle follows the ring node's shape: about 2/3 high at ss. Cross-coupled
inverters between complementary chains pulled it to 51 % but tied each edge to the ring's slow, latch-set
edge too, and the worst quadrature of the 8 first seeds rose from 2.2 to 4.5 deg: quadrature, the specification's row,
comes first.} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=in}
C {iopin.sym} -200 -170 0 0 {name=p4 lab=out}
C {pfet.sym} 100 -100 0 0 {name=N1 model=pmos_rvt nfin=1 m=36}
C {lab_pin.sym} 80 -100 0 0 {name=l1a lab=in}
C {lab_pin.sym} 120 -130 0 1 {name=l1b lab=vdd}
C {lab_pin.sym} 120 -100 0 1 {name=l1c lab=vdd}
C {lab_pin.sym} 120 -70 0 1 {name=l1d lab=m1}
C {nfet.sym} 100 0 0 0 {name=N2 model=nmos_rvt nfin=1 m=36}
C {lab_pin.sym} 80 0 0 0 {name=l1e lab=in}
C {lab_pin.sym} 120 -30 0 1 {name=l1f lab=m1}
C {lab_pin.sym} 120 0 0 1 {name=l1g lab=vss}
C {lab_pin.sym} 120 30 0 1 {name=l1h lab=vss}
T {first stage P: 36 fingers of 1 fin, each its own
threshold draw: the output's rising edge is this
device switching on, 15 mV/sqrt(36) = 2.5 mV
of trip offset; tripled with the ring cell, so the
node's load scales with it; 36+36 fins on the ring node} 160 -160 0 0 0.2 0.2 {}
T {first stage N: 12 fingers of 1 fin, matched to N1
so the trip sits near the steepest part of the
ring's falling edge (0.3 V at ss)} 160 40 0 0 0.2 0.2 {}
C {pfet.sym} 520 -100 0 0 {name=N3 model=pmos_rvt nfin=1 m=6}
C {lab_pin.sym} 500 -100 0 0 {name=l3a lab=m1}
C {lab_pin.sym} 540 -130 0 1 {name=l3b lab=vdd}
C {lab_pin.sym} 540 -100 0 1 {name=l3c lab=vdd}
C {lab_pin.sym} 540 -70 0 1 {name=l3d lab=m2}
C {nfet.sym} 520 0 0 0 {name=N4 model=nmos_rvt nfin=1 m=6}
C {lab_pin.sym} 500 0 0 0 {name=l3e lab=m1}
C {lab_pin.sym} 540 -30 0 1 {name=l3f lab=m2}
C {lab_pin.sym} 540 0 0 1 {name=l3g lab=vss}
C {lab_pin.sym} 540 30 0 1 {name=l3h lab=vss}
T {second stage: 6 fingers of 1 fin; 6 draws,
so its offset moves the edge less than 3 fingers
of 2 fins did (0.3 deg a 10 mV shift of the N
device at ss)} 580 -160 0 0 0.2 0.2 {}
T {second stage N: matched to N3} 580 40 0 0 0.2 0.2 {}
C {pfet.sym} 940 -100 0 0 {name=N5 model=pmos_rvt nfin=1 m=8}
C {lab_pin.sym} 920 -100 0 0 {name=l5a lab=m2}
C {lab_pin.sym} 960 -130 0 1 {name=l5b lab=vdd}
C {lab_pin.sym} 960 -100 0 1 {name=l5c lab=vdd}
C {lab_pin.sym} 960 -70 0 1 {name=l5d lab=out}
C {nfet.sym} 940 0 0 0 {name=N6 model=nmos_rvt nfin=1 m=8}
C {lab_pin.sym} 920 0 0 0 {name=l5e lab=m2}
C {lab_pin.sym} 960 -30 0 1 {name=l5f lab=out}
C {lab_pin.sym} 960 0 0 1 {name=l5g lab=vss}
C {lab_pin.sym} 960 30 0 1 {name=l5h lab=vss}
T {third stage: 8 fingers of 1 fin drive one INVx4
(24 fins of gate) with equal rise and fall} 1000 -160 0 0 0.2 0.2 {}
T {third stage N: matched to N5} 1000 40 0 0 0.2 0.2 {}
C {capa.sym} 250 200 0 0 {name=C1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 250 170 0 1 {name=lc1a lab=m1}
C {lab_pin.sym} 250 230 0 1 {name=lc1b lab=vss}
T {wire load of m1} 270 190 0 0 0.2 0.2 {}
C {capa.sym} 670 200 0 0 {name=C2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 670 170 0 1 {name=lc2a lab=m2}
C {lab_pin.sym} 670 230 0 1 {name=lc2b lab=vss}
T {wire load of m2} 690 190 0 0 0.2 0.2 {}
