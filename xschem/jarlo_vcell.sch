v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_vcell: differential delay cell of the two-stage ring.
NMOS pair, cross-coupled PMOS load, a control transistor on vc that sets the pair's share of the tail current
(its transconductance): the band DAC sinks the tail at ib (shared by both cells); the control PMOS and the PTAT term
source current into it, so the pair carries I_band - I_ctrl(vc) - I_ptat.} 0 -240 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p3 lab=inp}
C {iopin.sym} -300 90 0 0 {name=p4 lab=inn}
C {iopin.sym} -300 120 0 0 {name=p5 lab=outp}
C {iopin.sym} -300 150 0 0 {name=p6 lab=outn}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vc}
C {iopin.sym} -300 210 0 0 {name=p8 lab=ib}
C {nfet.sym} 100 100 0 0 {name=N1 model=nmos_rvt nfin=12 m=72}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=outn}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
T {pair: 72 fingers of 12 fins, rvt; ~1.5 uA a fin, near weak inversion. Three times the
second pass's 24 fingers, with the latch, control device, band DAC and PTAT: f and Kvco stay and the ring's own
noise falls by sqrt(3) (jitter estimate at ss 125 C). The finger size came from band 63 at ss -40 C rscale 1.2,
VC_HI (tail 0.10 V); lvt held still at ff 125 C rscale 1.2 at low bands (more off-current against the latch)} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 550 100 0 0 {name=N2 model=nmos_rvt nfin=12 m=72}
C {lab_pin.sym} 570 70 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 530 100 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 570 130 0 1 {name=l7 lab=ib}
C {lab_pin.sym} 570 100 0 1 {name=l8 lab=vss}
T {pair: matched to N1} 610 145 0 0 0.2 0.2 {}
C {pfet.sym} 1000 100 0 0 {name=N3 model=pmos_rvt nfin=1 m=72}
C {lab_pin.sym} 1020 130 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 1020 70 0 1 {name=l11 lab=s3}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=vdd}
T {latch and only pull-up, a two-device stack (N3 over N6) of 72 fingers of 1 fin each, scaled
with the pair: 144 threshold draws a side, about 1.3 mV of offset. The stack keeps band 63 running at VC_HI
where a single latch stopped; stronger latches held band 0 still at VC_LO} 1060 145 0 0 0.2 0.2 {}
C {pfet.sym} 1450 100 0 0 {name=N4 model=pmos_rvt nfin=1 m=72}
C {lab_pin.sym} 1470 130 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 1430 100 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 1470 70 0 1 {name=l15 lab=s4}
C {lab_pin.sym} 1470 100 0 1 {name=l16 lab=vdd}
T {latch: matched to N3} 1510 145 0 0 0.2 0.2 {}
C {pfet.sym} 100 360 0 0 {name=N5 model=pmos_slvt nfin=4 m=24}
C {lab_pin.sym} 120 390 0 1 {name=l17 lab=ib}
C {lab_pin.sym} 80 360 0 0 {name=l18 lab=vc}
C {lab_pin.sym} 120 330 0 1 {name=l19 lab=svc}
C {lab_pin.sym} 120 360 0 1 {name=l20 lab=vdd}
T {control: slvt PMOS 24 x 4 fins from vdd through R1, sourcing current into the tail,
so the pair gets I_band - I5: f rises with vc. Its drain sits at the low tail (~0.2 V),
so it stays saturated over the whole window (an NMOS sink on ib ran out of headroom)} 160 405 0 0 0.2 0.2 {}
C {res.sym} 550 360 0 0 {name=R1 value=\{13.33k*rscale\} m=1}
C {lab_pin.sym} 550 330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 550 390 0 1 {name=l22 lab=svc}
T {sets Kvco: dI5/dvc = 1/(R1 + 1/gm) a cell, linear while R1 >> 1/gm;
13.33k (a third of 40k, with the cell tripled): ~0.51 GHz/V near 4.6 GHz, nearly the same in every band} 580 405 0 0 0.2 0.2 {}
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
C {pfet.sym} 1000 -10 0 0 {name=N6 model=pmos_rvt nfin=1 m=72}
C {lab_pin.sym} 1020 20 0 1 {name=l31 lab=s3}
C {lab_pin.sym} 980 -10 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 1020 -40 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 -10 0 1 {name=l34 lab=vdd}
T {latch, lower device of the stack: matched to N3} 1060 -30 0 0 0.2 0.2 {}
C {pfet.sym} 1450 -10 0 0 {name=N7 model=pmos_rvt nfin=1 m=72}
C {lab_pin.sym} 1470 20 0 1 {name=l35 lab=s4}
C {lab_pin.sym} 1430 -10 0 0 {name=l36 lab=outn}
C {lab_pin.sym} 1470 -40 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1470 -10 0 1 {name=l38 lab=vdd}
T {latch, lower device: matched to N6} 1510 -30 0 0 0.2 0.2 {}
C {capa.sym} 1900 360 0 0 {name=C4 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1900 330 0 1 {name=l39 lab=s3}
C {lab_pin.sym} 1900 390 0 1 {name=l40 lab=vss}
T {wire load of s3} 1930 405 0 0 0.2 0.2 {}
C {capa.sym} 2200 360 0 0 {name=C5 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 2200 330 0 1 {name=l41 lab=s4}
C {lab_pin.sym} 2200 390 0 1 {name=l42 lab=vss}
T {wire load of s4} 2230 405 0 0 0.2 0.2 {}
