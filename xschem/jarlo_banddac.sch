v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_banddac: 6-bit band current (plus an always-on base) sinking the ring's tail at ib.
Threshold reference: a core current of Vgs/RR, copied about x4 into a diode of 144
degenerated units; the mirror gates are filtered at 53 kHz (30 pF) with a power-on bypass of the filter
resistor; every unit (lvt, 16 fins, 10k degeneration) is a copy of the diode's.} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p3 lab=b0}
C {iopin.sym} -300 90 0 0 {name=p4 lab=b1}
C {iopin.sym} -300 120 0 0 {name=p5 lab=b2}
C {iopin.sym} -300 150 0 0 {name=p6 lab=b3}
C {iopin.sym} -300 180 0 0 {name=p7 lab=b4}
C {iopin.sym} -300 210 0 0 {name=p8 lab=b5}
C {iopin.sym} -300 240 0 0 {name=p9 lab=ib}
C {nfet.sym} 100 100 0 0 {name=NR1 model=nmos_slvt nfin=1 m=88}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=d1}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=s2}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
T {threshold reference: its Vgs (0.22 V at tt, 2 uA a fin) across RR sets the core current;
88 fins put it far enough into weak inversion that Vgs falls hot, so the band current falls
about 0.04 %%/K (+2.7 %% at -40 C, -4.2 %% at 125 C, code 32, tt) against the ring's own rise hot} 160 145 0 0 0.2 0.2 {}
C {nfet.sym} 550 100 0 0 {name=NR2 model=nmos_slvt nfin=1 m=576}
C {lab_pin.sym} 570 70 0 1 {name=l5 lab=d2}
C {lab_pin.sym} 530 100 0 0 {name=l6 lab=d1}
C {lab_pin.sym} 570 130 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 570 100 0 1 {name=l8 lab=vss}
T {follower closing the loop: holds s2 at Vgs(NR1) (negative feedback through NR1);
576 fins (6.5 NR1): a small Vgs, so d1 sits 0.2 V below VDD at ss -40 C rscale 0.8 and NP3 stays saturated
(at 144 fins NP3 had 0.097 V, in triode, and the core current followed the supply)} 610 145 0 0 0.2 0.2 {}
C {res.sym} 1000 100 0 0 {name=RR value=\{1.27k*rscale\} m=1}
C {lab_pin.sym} 1000 70 0 1 {name=l9 lab=s2}
C {lab_pin.sym} 1000 130 0 1 {name=l10 lab=vss}
T {I_core = Vgs(NR1)/RR, about 175 uA at tt: 1.27k keeps the band currents of the 48-fin core;
the supply enters only through the mirrors' drain voltages (NR1 sees a fixed drain, d1):
at ss -40 C rscale 0.8 the core current rises 0.33 %% and the units' current 0.61 %% for 10 mV more VDD} 1030 145 0 0 0.2 0.2 {}
C {pfet.sym} 1450 100 0 0 {name=NP3 model=pmos_slvt nfin=1 m=144}
C {lab_pin.sym} 1470 130 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 1430 100 0 0 {name=l12 lab=d2}
C {lab_pin.sym} 1470 70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1470 100 0 1 {name=l14 lab=vdd}
T {mirror feeding NR1 from the diode NP4 (1:1); 144 fins (3 NR1): a small overdrive, so it stays
saturated with 0.15 V across it at ss -40 C} 1510 145 0 0 0.2 0.2 {}
C {pfet.sym} 100 360 0 0 {name=NP4 model=pmos_slvt nfin=1 m=144}
C {lab_pin.sym} 120 390 0 1 {name=l15 lab=d2}
C {lab_pin.sym} 80 360 0 0 {name=l16 lab=d2}
C {lab_pin.sym} 120 330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 120 360 0 1 {name=l18 lab=vdd}
T {diode of the follower branch, 144 fins like NP3; slvt leaves NR2 its drain headroom at ss} 160 405 0 0 0.2 0.2 {}
C {res.sym} 550 360 0 0 {name=RSU value=\{500k*rscale\} m=1}
C {lab_pin.sym} 550 330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 550 390 0 1 {name=l20 lab=su}
T {start-up pull-up, about 1 uA} 580 405 0 0 0.2 0.2 {}
C {nfet.sym} 1000 360 0 0 {name=NSS model=nmos_slvt nfin=1 m=4}
C {lab_pin.sym} 1020 330 0 1 {name=l21 lab=su}
C {lab_pin.sym} 980 360 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 1020 390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 360 0 1 {name=l24 lab=vss}
T {start-up sense: a running core (s2 at Vgs) pulls su to ground} 1060 405 0 0 0.2 0.2 {}
C {nfet.sym} 1450 360 0 0 {name=NSU model=nmos_slvt nfin=1 m=2}
C {lab_pin.sym} 1470 330 0 1 {name=l25 lab=d2}
C {lab_pin.sym} 1430 360 0 0 {name=l26 lab=su}
C {lab_pin.sym} 1470 390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1470 360 0 1 {name=l28 lab=vss}
T {start-up kick: while the core is off (s2 low), su high pulls d2 down; slvt, 2 fins: the core is up within a few ns} 1510 405 0 0 0.2 0.2 {}
C {pfet.sym} 100 620 0 0 {name=NP5a model=pmos_slvt nfin=1 m=936}
C {lab_pin.sym} 120 650 0 1 {name=l29 lab=nref}
C {lab_pin.sym} 80 620 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 120 590 0 1 {name=l31 lab=p5}
C {lab_pin.sym} 120 620 0 1 {name=l32 lab=vdd}
T {copy into the DAC diode (about 600 uA at tt), upper half of a two-device stack: 936 fins a half
(6.5 NP4) keep the units' current of tt within 0.6 %% of the 288-fin copy under the 36-fin NP4;
a diode stiff enough to charge CF fast} 160 665 0 0 0.2 0.2 {}
C {pfet.sym} 550 620 0 0 {name=NP5b model=pmos_slvt nfin=1 m=936}
C {lab_pin.sym} 570 650 0 1 {name=l33 lab=p5}
C {lab_pin.sym} 530 620 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 570 590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 570 620 0 1 {name=l36 lab=vdd}
T {copy, lower half of the stack: the stack halves the copy's change with its drain voltage
(VDD moves it 1:1): 1.6 %% instead of 1.9 %% a 10 mV at ss 125 C} 610 665 0 0 0.2 0.2 {}
C {nfet.sym} 1000 620 0 0 {name=ND model=nmos_lvt nfin=16 m=144}
C {lab_pin.sym} 1020 590 0 1 {name=l37 lab=nref}
C {lab_pin.sym} 980 620 0 0 {name=l38 lab=nref}
C {lab_pin.sym} 1020 650 0 1 {name=l39 lab=sd}
C {lab_pin.sym} 1020 620 0 1 {name=l40 lab=vss}
T {DAC diode: 144 units like the outputs (lvt, 16 fins, about 4.2 uA each at tt)} 1060 665 0 0 0.2 0.2 {}
C {res.sym} 1450 620 0 0 {name=RD value=\{10k*rscale\} m=144}
C {lab_pin.sym} 1450 590 0 1 {name=l41 lab=sd}
C {lab_pin.sym} 1450 650 0 1 {name=l42 lab=vss}
T {its degeneration, as every unit: 10k a unit, about 40 mV} 1480 665 0 0 0.2 0.2 {}
C {res.sym} 100 880 0 0 {name=RF value=\{100k*rscale\} m=1}
C {lab_pin.sym} 100 850 0 1 {name=l43 lab=nref}
C {lab_pin.sym} 100 910 0 1 {name=l44 lab=ng}
T {mirror-gate filter R: 1/(2 pi RF CF) = 53 kHz at tt, 83 kHz at rscale = cscale = 0.8} 130 925 0 0 0.2 0.2 {}
C {capa.sym} 550 880 0 0 {name=CF value=\{30p*cscale\} m=1}
C {lab_pin.sym} 550 850 0 1 {name=l45 lab=ng}
C {lab_pin.sym} 550 910 0 1 {name=l46 lab=vss}
T {mirror-gate filter C (tens of pF class): the filter R and the diode noise
are cut above 100 kHz; only the output units' own noise reaches the ring} 580 925 0 0 0.2 0.2 {}
C {res.sym} 1000 880 0 0 {name=RT value=\{300k*rscale\} m=1}
C {lab_pin.sym} 1000 850 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1000 910 0 1 {name=l48 lab=pt}
T {power-on timer: pt rises with tau = RT CT = 150 ns after VDD} 1030 925 0 0 0.2 0.2 {}
C {capa.sym} 1450 880 0 0 {name=CT value=\{0.5p*cscale\} m=1}
C {lab_pin.sym} 1450 850 0 1 {name=l49 lab=pt}
C {lab_pin.sym} 1450 910 0 1 {name=l50 lab=vss}
T {power-on timer C} 1480 925 0 0 0.2 0.2 {}
C {nfet.sym} 100 1140 0 0 {name=NI1n model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 120 1110 0 1 {name=l51 lab=pn}
C {lab_pin.sym} 80 1140 0 0 {name=l52 lab=pt}
C {lab_pin.sym} 120 1170 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 120 1140 0 1 {name=l54 lab=vss}
T {timer inverter: pn high while pt is below VDD/2 (about 100 ns at tt)} 160 1185 0 0 0.2 0.2 {}
C {pfet.sym} 550 1140 0 0 {name=NI1p model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 570 1170 0 1 {name=l55 lab=pn}
C {lab_pin.sym} 530 1140 0 0 {name=l56 lab=pt}
C {lab_pin.sym} 570 1110 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 570 1140 0 1 {name=l58 lab=vdd}
T {timer inverter} 610 1185 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1140 0 0 {name=NI2n model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1020 1110 0 1 {name=l59 lab=pp}
C {lab_pin.sym} 980 1140 0 0 {name=l60 lab=pn}
C {lab_pin.sym} 1020 1170 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1020 1140 0 1 {name=l62 lab=vss}
T {timer inverter: pp low while the bypass holds} 1060 1185 0 0 0.2 0.2 {}
C {pfet.sym} 1450 1140 0 0 {name=NI2p model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1470 1170 0 1 {name=l63 lab=pp}
C {lab_pin.sym} 1430 1140 0 0 {name=l64 lab=pn}
C {lab_pin.sym} 1470 1110 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1470 1140 0 1 {name=l66 lab=vdd}
T {timer inverter} 1510 1185 0 0 0.2 0.2 {}
C {nfet.sym} 100 1400 0 0 {name=NBn model=nmos_slvt nfin=1 m=192}
C {lab_pin.sym} 120 1370 0 1 {name=l67 lab=nref}
C {lab_pin.sym} 80 1400 0 0 {name=l68 lab=pn}
C {lab_pin.sym} 120 1430 0 1 {name=l69 lab=ng}
C {lab_pin.sym} 120 1400 0 1 {name=l70 lab=vss}
T {start-up bypass of RF (with NBp): CF charges from the diode directly,
so the units settle to 0.1 % within the logic's bias wait; opens about 100 ns after VDD} 160 1445 0 0 0.2 0.2 {}
C {pfet.sym} 550 1400 0 0 {name=NBp model=pmos_slvt nfin=1 m=192}
C {lab_pin.sym} 570 1430 0 1 {name=l71 lab=nref}
C {lab_pin.sym} 530 1400 0 0 {name=l72 lab=pp}
C {lab_pin.sym} 570 1370 0 1 {name=l73 lab=ng}
C {lab_pin.sym} 570 1400 0 1 {name=l74 lab=vdd}
T {start-up bypass, PMOS half (nref sits near 0.38 V, where the NMOS alone is weak)} 610 1445 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1400 0 0 {name=NUB model=nmos_lvt nfin=16 m=110}
C {lab_pin.sym} 1020 1370 0 1 {name=l75 lab=ib}
C {lab_pin.sym} 980 1400 0 0 {name=l76 lab=ng}
C {lab_pin.sym} 1020 1430 0 1 {name=l77 lab=sb}
C {lab_pin.sym} 1020 1400 0 1 {name=l78 lab=vss}
T {base: 110 units always on. Band 0 at VC_LO must start from VDD rising at the weakest combination
(ff 125 C rscale 1.2), where the band current now falls hot: 107 units left two of the eight start seeds without
full swing and 110 start them all; band 0 at V_M then runs 3.38 GHz at ss -40 C rscale 0.8.
16 fins a unit: a small overdrive, so a unit stays saturated with 0.1 V across it at the low tail of ss
(at 1 fin a unit the DAC took 1.9-2.2 %% more current for 10 mV more at ib at ss -40 C rscale 0.8, the larger part of the supply pushing there)} 1060 1445 0 0 0.2 0.2 {}
C {res.sym} 1450 1400 0 0 {name=RUB value=\{10k*rscale\} m=110}
C {lab_pin.sym} 1450 1370 0 1 {name=l79 lab=sb}
C {lab_pin.sym} 1450 1430 0 1 {name=l80 lab=vss}
T {base degeneration, 10k a unit} 1480 1445 0 0 0.2 0.2 {}
C {nfet.sym} 100 1660 0 0 {name=NU0 model=nmos_lvt nfin=16 m=3}
C {lab_pin.sym} 120 1630 0 1 {name=l81 lab=x0}
C {lab_pin.sym} 80 1660 0 0 {name=l82 lab=ng}
C {lab_pin.sym} 120 1690 0 1 {name=l83 lab=su0}
C {lab_pin.sym} 120 1660 0 1 {name=l84 lab=vss}
T {bit 0: 3 units (binary: monotonic), lvt 16 fins, degenerated like ND} 160 1705 0 0 0.2 0.2 {}
C {res.sym} 550 1660 0 0 {name=RU0 value=\{10k*rscale\} m=3}
C {lab_pin.sym} 550 1630 0 1 {name=l85 lab=su0}
C {lab_pin.sym} 550 1690 0 1 {name=l86 lab=vss}
T {bit 0 degeneration, 10k a unit} 580 1705 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1660 0 0 {name=NW0 model=nmos_slvt nfin=4 m=3}
C {lab_pin.sym} 1020 1630 0 1 {name=l87 lab=ib}
C {lab_pin.sym} 980 1660 0 0 {name=l88 lab=b0}
C {lab_pin.sym} 1020 1690 0 1 {name=l89 lab=x0}
C {lab_pin.sym} 1020 1660 0 1 {name=l90 lab=vss}
T {bit 0 switch: slvt, 4 fins a unit: a few mV at the low tail in series with the 16-fin unit} 1060 1705 0 0 0.2 0.2 {}
C {nfet.sym} 1450 1660 0 0 {name=NU1 model=nmos_lvt nfin=16 m=6}
C {lab_pin.sym} 1470 1630 0 1 {name=l91 lab=x1}
C {lab_pin.sym} 1430 1660 0 0 {name=l92 lab=ng}
C {lab_pin.sym} 1470 1690 0 1 {name=l93 lab=su1}
C {lab_pin.sym} 1470 1660 0 1 {name=l94 lab=vss}
T {bit 1: 6 units (binary: monotonic), lvt 16 fins, degenerated like ND} 1510 1705 0 0 0.2 0.2 {}
C {res.sym} 100 1920 0 0 {name=RU1 value=\{10k*rscale\} m=6}
C {lab_pin.sym} 100 1890 0 1 {name=l95 lab=su1}
C {lab_pin.sym} 100 1950 0 1 {name=l96 lab=vss}
T {bit 1 degeneration, 10k a unit} 130 1965 0 0 0.2 0.2 {}
C {nfet.sym} 550 1920 0 0 {name=NW1 model=nmos_slvt nfin=4 m=6}
C {lab_pin.sym} 570 1890 0 1 {name=l97 lab=ib}
C {lab_pin.sym} 530 1920 0 0 {name=l98 lab=b1}
C {lab_pin.sym} 570 1950 0 1 {name=l99 lab=x1}
C {lab_pin.sym} 570 1920 0 1 {name=l100 lab=vss}
T {bit 1 switch: slvt, 4 fins a unit: a few mV at the low tail in series with the 16-fin unit} 610 1965 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1920 0 0 {name=NU2 model=nmos_lvt nfin=16 m=12}
C {lab_pin.sym} 1020 1890 0 1 {name=l101 lab=x2}
C {lab_pin.sym} 980 1920 0 0 {name=l102 lab=ng}
C {lab_pin.sym} 1020 1950 0 1 {name=l103 lab=su2}
C {lab_pin.sym} 1020 1920 0 1 {name=l104 lab=vss}
T {bit 2: 12 units (binary: monotonic), lvt 16 fins, degenerated like ND} 1060 1965 0 0 0.2 0.2 {}
C {res.sym} 1450 1920 0 0 {name=RU2 value=\{10k*rscale\} m=12}
C {lab_pin.sym} 1450 1890 0 1 {name=l105 lab=su2}
C {lab_pin.sym} 1450 1950 0 1 {name=l106 lab=vss}
T {bit 2 degeneration, 10k a unit} 1480 1965 0 0 0.2 0.2 {}
C {nfet.sym} 100 2180 0 0 {name=NW2 model=nmos_slvt nfin=4 m=12}
C {lab_pin.sym} 120 2150 0 1 {name=l107 lab=ib}
C {lab_pin.sym} 80 2180 0 0 {name=l108 lab=b2}
C {lab_pin.sym} 120 2210 0 1 {name=l109 lab=x2}
C {lab_pin.sym} 120 2180 0 1 {name=l110 lab=vss}
T {bit 2 switch: slvt, 4 fins a unit: a few mV at the low tail in series with the 16-fin unit} 160 2225 0 0 0.2 0.2 {}
C {nfet.sym} 550 2180 0 0 {name=NU3 model=nmos_lvt nfin=16 m=24}
C {lab_pin.sym} 570 2150 0 1 {name=l111 lab=x3}
C {lab_pin.sym} 530 2180 0 0 {name=l112 lab=ng}
C {lab_pin.sym} 570 2210 0 1 {name=l113 lab=su3}
C {lab_pin.sym} 570 2180 0 1 {name=l114 lab=vss}
T {bit 3: 24 units (binary: monotonic), lvt 16 fins, degenerated like ND} 610 2225 0 0 0.2 0.2 {}
C {res.sym} 1000 2180 0 0 {name=RU3 value=\{10k*rscale\} m=24}
C {lab_pin.sym} 1000 2150 0 1 {name=l115 lab=su3}
C {lab_pin.sym} 1000 2210 0 1 {name=l116 lab=vss}
T {bit 3 degeneration, 10k a unit} 1030 2225 0 0 0.2 0.2 {}
C {nfet.sym} 1450 2180 0 0 {name=NW3 model=nmos_slvt nfin=4 m=24}
C {lab_pin.sym} 1470 2150 0 1 {name=l117 lab=ib}
C {lab_pin.sym} 1430 2180 0 0 {name=l118 lab=b3}
C {lab_pin.sym} 1470 2210 0 1 {name=l119 lab=x3}
C {lab_pin.sym} 1470 2180 0 1 {name=l120 lab=vss}
T {bit 3 switch: slvt, 4 fins a unit: a few mV at the low tail in series with the 16-fin unit} 1510 2225 0 0 0.2 0.2 {}
C {nfet.sym} 100 2440 0 0 {name=NU4 model=nmos_lvt nfin=16 m=48}
C {lab_pin.sym} 120 2410 0 1 {name=l121 lab=x4}
C {lab_pin.sym} 80 2440 0 0 {name=l122 lab=ng}
C {lab_pin.sym} 120 2470 0 1 {name=l123 lab=su4}
C {lab_pin.sym} 120 2440 0 1 {name=l124 lab=vss}
T {bit 4: 48 units (binary: monotonic), lvt 16 fins, degenerated like ND} 160 2485 0 0 0.2 0.2 {}
C {res.sym} 550 2440 0 0 {name=RU4 value=\{10k*rscale\} m=48}
C {lab_pin.sym} 550 2410 0 1 {name=l125 lab=su4}
C {lab_pin.sym} 550 2470 0 1 {name=l126 lab=vss}
T {bit 4 degeneration, 10k a unit} 580 2485 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2440 0 0 {name=NW4 model=nmos_slvt nfin=4 m=48}
C {lab_pin.sym} 1020 2410 0 1 {name=l127 lab=ib}
C {lab_pin.sym} 980 2440 0 0 {name=l128 lab=b4}
C {lab_pin.sym} 1020 2470 0 1 {name=l129 lab=x4}
C {lab_pin.sym} 1020 2440 0 1 {name=l130 lab=vss}
T {bit 4 switch: slvt, 4 fins a unit: a few mV at the low tail in series with the 16-fin unit} 1060 2485 0 0 0.2 0.2 {}
C {nfet.sym} 1450 2440 0 0 {name=NU5 model=nmos_lvt nfin=16 m=96}
C {lab_pin.sym} 1470 2410 0 1 {name=l131 lab=x5}
C {lab_pin.sym} 1430 2440 0 0 {name=l132 lab=ng}
C {lab_pin.sym} 1470 2470 0 1 {name=l133 lab=su5}
C {lab_pin.sym} 1470 2440 0 1 {name=l134 lab=vss}
T {bit 5: 96 units (binary: monotonic), lvt 16 fins, degenerated like ND} 1510 2485 0 0 0.2 0.2 {}
C {res.sym} 100 2700 0 0 {name=RU5 value=\{10k*rscale\} m=96}
C {lab_pin.sym} 100 2670 0 1 {name=l135 lab=su5}
C {lab_pin.sym} 100 2730 0 1 {name=l136 lab=vss}
T {bit 5 degeneration, 10k a unit} 130 2745 0 0 0.2 0.2 {}
C {nfet.sym} 550 2700 0 0 {name=NW5 model=nmos_slvt nfin=4 m=96}
C {lab_pin.sym} 570 2670 0 1 {name=l137 lab=ib}
C {lab_pin.sym} 530 2700 0 0 {name=l138 lab=b5}
C {lab_pin.sym} 570 2730 0 1 {name=l139 lab=x5}
C {lab_pin.sym} 570 2700 0 1 {name=l140 lab=vss}
T {bit 5 switch: slvt, 4 fins a unit: a few mV at the low tail in series with the 16-fin unit} 610 2745 0 0 0.2 0.2 {}
C {capa.sym} 1000 2700 0 0 {name=CW_x0 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 2670 0 1 {name=l141 lab=x0}
C {lab_pin.sym} 1000 2730 0 1 {name=l142 lab=vss}
T {wire load of x0} 1030 2745 0 0 0.2 0.2 {}
C {capa.sym} 1450 2700 0 0 {name=CW_x1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 2670 0 1 {name=l143 lab=x1}
C {lab_pin.sym} 1450 2730 0 1 {name=l144 lab=vss}
T {wire load of x1} 1480 2745 0 0 0.2 0.2 {}
C {capa.sym} 100 2960 0 0 {name=CW_x2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 2930 0 1 {name=l145 lab=x2}
C {lab_pin.sym} 100 2990 0 1 {name=l146 lab=vss}
T {wire load of x2} 130 3005 0 0 0.2 0.2 {}
C {capa.sym} 550 2960 0 0 {name=CW_x3 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 550 2930 0 1 {name=l147 lab=x3}
C {lab_pin.sym} 550 2990 0 1 {name=l148 lab=vss}
T {wire load of x3} 580 3005 0 0 0.2 0.2 {}
C {capa.sym} 1000 2960 0 0 {name=CW_x4 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 2930 0 1 {name=l149 lab=x4}
C {lab_pin.sym} 1000 2990 0 1 {name=l150 lab=vss}
T {wire load of x4} 1030 3005 0 0 0.2 0.2 {}
C {capa.sym} 1450 2960 0 0 {name=CW_x5 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 2930 0 1 {name=l151 lab=x5}
C {lab_pin.sym} 1450 2990 0 1 {name=l152 lab=vss}
T {wire load of x5} 1480 3005 0 0 0.2 0.2 {}
C {capa.sym} 100 3220 0 0 {name=CW_nref value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 3190 0 1 {name=l153 lab=nref}
C {lab_pin.sym} 100 3250 0 1 {name=l154 lab=vss}
T {wire load of nref} 130 3265 0 0 0.2 0.2 {}
C {capa.sym} 550 3220 0 0 {name=CW_ng value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 550 3190 0 1 {name=l155 lab=ng}
C {lab_pin.sym} 550 3250 0 1 {name=l156 lab=vss}
T {wire load of ng} 580 3265 0 0 0.2 0.2 {}
C {capa.sym} 1000 3220 0 0 {name=CW_sd value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 3190 0 1 {name=l157 lab=sd}
C {lab_pin.sym} 1000 3250 0 1 {name=l158 lab=vss}
T {wire load of sd} 1030 3265 0 0 0.2 0.2 {}
C {capa.sym} 1450 3220 0 0 {name=CW_sb value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 3190 0 1 {name=l159 lab=sb}
C {lab_pin.sym} 1450 3250 0 1 {name=l160 lab=vss}
T {wire load of sb} 1480 3265 0 0 0.2 0.2 {}
C {capa.sym} 100 3480 0 0 {name=CW_d1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 3450 0 1 {name=l161 lab=d1}
C {lab_pin.sym} 100 3510 0 1 {name=l162 lab=vss}
T {wire load of d1} 130 3525 0 0 0.2 0.2 {}
C {capa.sym} 550 3480 0 0 {name=CW_d2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 550 3450 0 1 {name=l163 lab=d2}
C {lab_pin.sym} 550 3510 0 1 {name=l164 lab=vss}
T {wire load of d2} 580 3525 0 0 0.2 0.2 {}
C {capa.sym} 1000 3480 0 0 {name=CW_s2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 3450 0 1 {name=l165 lab=s2}
C {lab_pin.sym} 1000 3510 0 1 {name=l166 lab=vss}
T {wire load of s2} 1030 3525 0 0 0.2 0.2 {}
C {capa.sym} 1450 3480 0 0 {name=CW_su value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 3450 0 1 {name=l167 lab=su}
C {lab_pin.sym} 1450 3510 0 1 {name=l168 lab=vss}
T {wire load of su} 1480 3525 0 0 0.2 0.2 {}
C {capa.sym} 100 3740 0 0 {name=CW_pt value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 3710 0 1 {name=l169 lab=pt}
C {lab_pin.sym} 100 3770 0 1 {name=l170 lab=vss}
T {wire load of pt} 130 3785 0 0 0.2 0.2 {}
C {capa.sym} 550 3740 0 0 {name=CW_pn value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 550 3710 0 1 {name=l171 lab=pn}
C {lab_pin.sym} 550 3770 0 1 {name=l172 lab=vss}
T {wire load of pn} 580 3785 0 0 0.2 0.2 {}
C {capa.sym} 1000 3740 0 0 {name=CW_pp value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 3710 0 1 {name=l173 lab=pp}
C {lab_pin.sym} 1000 3770 0 1 {name=l174 lab=vss}
T {wire load of pp} 1030 3785 0 0 0.2 0.2 {}
C {capa.sym} 1450 3740 0 0 {name=CW_p5 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 3710 0 1 {name=l175 lab=p5}
C {lab_pin.sym} 1450 3770 0 1 {name=l176 lab=vss}
T {wire load of p5} 1480 3785 0 0 0.2 0.2 {}
C {capa.sym} 100 4000 0 0 {name=CW_su0 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 3970 0 1 {name=l177 lab=su0}
C {lab_pin.sym} 100 4030 0 1 {name=l178 lab=vss}
T {wire load of su0} 130 4045 0 0 0.2 0.2 {}
C {capa.sym} 550 4000 0 0 {name=CW_su1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 550 3970 0 1 {name=l179 lab=su1}
C {lab_pin.sym} 550 4030 0 1 {name=l180 lab=vss}
T {wire load of su1} 580 4045 0 0 0.2 0.2 {}
C {capa.sym} 1000 4000 0 0 {name=CW_su2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 3970 0 1 {name=l181 lab=su2}
C {lab_pin.sym} 1000 4030 0 1 {name=l182 lab=vss}
T {wire load of su2} 1030 4045 0 0 0.2 0.2 {}
C {capa.sym} 1450 4000 0 0 {name=CW_su3 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 3970 0 1 {name=l183 lab=su3}
C {lab_pin.sym} 1450 4030 0 1 {name=l184 lab=vss}
T {wire load of su3} 1480 4045 0 0 0.2 0.2 {}
C {capa.sym} 100 4260 0 0 {name=CW_su4 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 4230 0 1 {name=l185 lab=su4}
C {lab_pin.sym} 100 4290 0 1 {name=l186 lab=vss}
T {wire load of su4} 130 4305 0 0 0.2 0.2 {}
C {capa.sym} 550 4260 0 0 {name=CW_su5 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 550 4230 0 1 {name=l187 lab=su5}
C {lab_pin.sym} 550 4290 0 1 {name=l188 lab=vss}
T {wire load of su5} 580 4305 0 0 0.2 0.2 {}
