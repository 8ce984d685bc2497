v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_ptat: temperature current into the ring's tail (weak-inversion beta multiplier with start-up, its
output gate filtered at 53 kHz by 500 kohm and 6 pF with a power-on bypass). At fixed tail current the ring runs
faster hot and is convex in temperature, so three outputs are taken off the pair's current: a nearly flat part
(N5, NS) and a hot term (NH1-NH5) that grows faster than linearly hot} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p3 lab=iptat}
C {pfet.sym} 100 100 0 0 {name=N1 model=pmos_rvt nfin=1 m=48}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=pb}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {mirror diode (48 fins: the core runs at about 63 uA at tt);
its gm settles the filter C within the bias wait)} 160 145 0 0 0.2 0.2 {}
C {pfet.sym} 550 100 0 0 {name=N2 model=pmos_rvt nfin=1 m=48}
C {lab_pin.sym} 570 130 0 1 {name=l5 lab=nb}
C {lab_pin.sym} 530 100 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 570 70 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 570 100 0 1 {name=l8 lab=vdd}
T {mirror: forces equal branch currents} 610 145 0 0 0.2 0.2 {}
C {nfet.sym} 1000 100 0 0 {name=N3 model=nmos_rvt nfin=1 m=48}
C {lab_pin.sym} 1020 70 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 1020 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=vss}
T {diode: 48 fins, about 1.1 uA a fin (weak inversion)} 1060 145 0 0 0.2 0.2 {}
C {nfet.sym} 1450 100 0 0 {name=N4 model=nmos_rvt nfin=1 m=384}
C {lab_pin.sym} 1470 70 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 1430 100 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1470 130 0 1 {name=l15 lab=sr}
C {lab_pin.sym} 1470 100 0 1 {name=l16 lab=vss}
T {K = 8: dVgs = n Vt ln K across R1 (PTAT), weak inversion} 1510 145 0 0 0.2 0.2 {}
C {res.sym} 100 360 0 0 {name=R1 value=\{1.25k*rscale\} m=1}
C {lab_pin.sym} 100 330 0 1 {name=l17 lab=sr}
C {lab_pin.sym} 100 390 0 1 {name=l18 lab=vss}
T {sets I_core = n Vt ln K / R1, about 63 uA at 25 C at tt (a third of 3.75k, with the core tripled)} 130 405 0 0 0.2 0.2 {}
C {res.sym} 550 360 0 0 {name=R2 value=\{500k*rscale\} m=1}
C {lab_pin.sym} 550 330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 550 390 0 1 {name=l20 lab=su}
T {start-up pull-up, about 1 uA} 580 405 0 0 0.2 0.2 {}
C {nfet.sym} 1000 360 0 0 {name=N6 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1020 330 0 1 {name=l21 lab=su}
C {lab_pin.sym} 980 360 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 1020 390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 360 0 1 {name=l24 lab=vss}
T {start-up sense: core on pulls su low} 1060 405 0 0 0.2 0.2 {}
C {nfet.sym} 1450 360 0 0 {name=N7 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1470 330 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 1430 360 0 0 {name=l26 lab=su}
C {lab_pin.sym} 1470 390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1470 360 0 1 {name=l28 lab=vss}
T {start-up kick: su high pulls pb low} 1510 405 0 0 0.2 0.2 {}
C {res.sym} 100 620 0 0 {name=RF value=\{500k*rscale\} m=1}
C {lab_pin.sym} 100 590 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 100 650 0 1 {name=l30 lab=pg}
T {output-gate filter R: 1/(2 pi RF CF) = 53 kHz at tt, 83 kHz at rscale = cscale = 0.8} 130 665 0 0 0.2 0.2 {}
C {capa.sym} 550 620 0 0 {name=CF1 value=\{3p*cscale\} m=1}
C {lab_pin.sym} 550 590 0 1 {name=l31 lab=pg}
C {lab_pin.sym} 550 650 0 1 {name=l32 lab=vss}
T {output-gate filter C, half to vss and half to vdd (CF2): at power-up the gate starts at
VDD/2, near its final value, so the filter settles within the bias wait at ss 125 C} 580 665 0 0 0.2 0.2 {}
C {capa.sym} 1000 620 0 0 {name=CF2 value=\{3p*cscale\} m=1}
C {lab_pin.sym} 1000 590 0 1 {name=l33 lab=pg}
C {lab_pin.sym} 1000 650 0 1 {name=l34 lab=vdd}
T {output-gate filter C, the half to vdd (with CF1, 6 pF)} 1030 665 0 0 0.2 0.2 {}
C {res.sym} 1450 620 0 0 {name=RT value=\{300k*rscale\} m=1}
C {lab_pin.sym} 1450 590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1450 650 0 1 {name=l36 lab=pt}
T {power-on timer: tau = RT CT = 150 ns} 1480 665 0 0 0.2 0.2 {}
C {capa.sym} 100 880 0 0 {name=CT value=\{0.5p*cscale\} m=1}
C {lab_pin.sym} 100 850 0 1 {name=l37 lab=pt}
C {lab_pin.sym} 100 910 0 1 {name=l38 lab=vss}
T {power-on timer C} 130 925 0 0 0.2 0.2 {}
C {nfet.sym} 550 880 0 0 {name=NI1n model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 570 850 0 1 {name=l39 lab=pn}
C {lab_pin.sym} 530 880 0 0 {name=l40 lab=pt}
C {lab_pin.sym} 570 910 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 570 880 0 1 {name=l42 lab=vss}
T {timer inverter: pn high while pt is below VDD/2} 610 925 0 0 0.2 0.2 {}
C {pfet.sym} 1000 880 0 0 {name=NI1p model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1020 910 0 1 {name=l43 lab=pn}
C {lab_pin.sym} 980 880 0 0 {name=l44 lab=pt}
C {lab_pin.sym} 1020 850 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1020 880 0 1 {name=l46 lab=vdd}
T {timer inverter} 1060 925 0 0 0.2 0.2 {}
C {nfet.sym} 1450 880 0 0 {name=NI2n model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1470 850 0 1 {name=l47 lab=pp}
C {lab_pin.sym} 1430 880 0 0 {name=l48 lab=pn}
C {lab_pin.sym} 1470 910 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1470 880 0 1 {name=l50 lab=vss}
T {timer inverter: pp low while the bypass holds} 1510 925 0 0 0.2 0.2 {}
C {pfet.sym} 100 1140 0 0 {name=NI2p model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 120 1170 0 1 {name=l51 lab=pp}
C {lab_pin.sym} 80 1140 0 0 {name=l52 lab=pn}
C {lab_pin.sym} 120 1110 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 120 1140 0 1 {name=l54 lab=vdd}
T {timer inverter} 160 1185 0 0 0.2 0.2 {}
C {nfet.sym} 550 1140 0 0 {name=NBn model=nmos_slvt nfin=1 m=24}
C {lab_pin.sym} 570 1110 0 1 {name=l55 lab=pb}
C {lab_pin.sym} 530 1140 0 0 {name=l56 lab=pn}
C {lab_pin.sym} 570 1170 0 1 {name=l57 lab=pg}
C {lab_pin.sym} 570 1140 0 1 {name=l58 lab=vss}
T {start-up bypass of RF (with NBp): CF follows pb directly for the first ~100 ns} 610 1185 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1140 0 0 {name=NBp model=pmos_slvt nfin=1 m=24}
C {lab_pin.sym} 1020 1170 0 1 {name=l59 lab=pb}
C {lab_pin.sym} 980 1140 0 0 {name=l60 lab=pp}
C {lab_pin.sym} 1020 1110 0 1 {name=l61 lab=pg}
C {lab_pin.sym} 1020 1140 0 1 {name=l62 lab=vdd}
T {start-up bypass, PMOS half} 1060 1185 0 0 0.2 0.2 {}
C {pfet.sym} 1450 1140 0 0 {name=N5 model=pmos_lvt nfin=1 m=12}
C {lab_pin.sym} 1470 1170 0 1 {name=l63 lab=iptat}
C {lab_pin.sym} 1430 1140 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 1470 1110 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1470 1140 0 1 {name=l66 lab=vdd}
T {flat part: lvt on the core's gate, about 45 uA at tt and within 8 % of it from -40 to 125 C. With NS it
holds the current taken off the tail cold near the former PTAT output's (band 0 at V_M, tt -40 C rscale 0.8,
stays under 3.45 GHz) while the hot end is left to the hot term} 1510 1185 0 0 0.2 0.2 {}
C {pfet.sym} 100 1920 0 0 {name=NH1 model=pmos_rvt nfin=1 m=8}
C {lab_pin.sym} 120 1950 0 1 {name=l101 lab=hd}
C {lab_pin.sym} 80 1920 0 0 {name=l102 lab=pg}
C {lab_pin.sym} 120 1890 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 120 1920 0 1 {name=l104 lab=vdd}
T {copy of the core current for the hot term's diode} 160 1965 0 0 0.2 0.2 {}
C {nfet.sym} 550 1920 0 0 {name=NH2 model=nmos_slvt nfin=1 m=8}
C {lab_pin.sym} 570 1890 0 1 {name=l105 lab=hd}
C {lab_pin.sym} 530 1920 0 0 {name=l106 lab=hd}
C {lab_pin.sym} 570 1950 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 570 1920 0 1 {name=l108 lab=vss}
T {slvt diode in weak inversion} 610 1965 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1920 0 0 {name=NH3 model=nmos_sram nfin=1 m=1400}
C {lab_pin.sym} 1020 1890 0 1 {name=l109 lab=hm}
C {lab_pin.sym} 980 1920 0 0 {name=l110 lab=hd}
C {lab_pin.sym} 1020 1950 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1020 1920 0 1 {name=l112 lab=vss}
T {sram device on the slvt diode's gate: the flavours' threshold step (about 0.2 V) makes its
current rise about 8 times from 25 to 125 C and fall about 10 times from 25 to -40 C} 1060 1965 0 0 0.2 0.2 {}
C {pfet.sym} 1450 1920 0 0 {name=NH4 model=pmos_rvt nfin=1 m=8}
C {lab_pin.sym} 1470 1950 0 1 {name=l113 lab=hm}
C {lab_pin.sym} 1430 1920 0 0 {name=l114 lab=hm}
C {lab_pin.sym} 1470 1890 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1470 1920 0 1 {name=l116 lab=vdd}
T {hot-term mirror diode} 1510 1965 0 0 0.2 0.2 {}
C {capa.sym} 100 2180 0 0 {name=CH value=\{2p*cscale\} m=1}
C {lab_pin.sym} 100 2150 0 1 {name=l117 lab=hm}
C {lab_pin.sym} 100 2210 0 1 {name=l118 lab=vdd}
T {hot-term gate held to vdd} 130 2225 0 0 0.2 0.2 {}
C {pfet.sym} 550 2180 0 0 {name=NH5 model=pmos_rvt nfin=1 m=32}
C {lab_pin.sym} 570 2210 0 1 {name=l119 lab=iptat}
C {lab_pin.sym} 530 2180 0 0 {name=l120 lab=hm}
C {lab_pin.sym} 570 2150 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 570 2180 0 1 {name=l122 lab=vdd}
T {hot term into the tail (four times NH3's current): about 0.7, 6.3 and 53 uA at -40, 25 and 125 C at tt, against
a ring that runs convex in temperature at fixed tail current} 610 2225 0 0 0.2 0.2 {}
C {pfet.sym} 100 2440 0 0 {name=NS model=pmos_slvt nfin=1 m=2}
C {lab_pin.sym} 120 2470 0 1 {name=l127 lab=iptat}
C {lab_pin.sym} 80 2440 0 0 {name=l128 lab=pg}
C {lab_pin.sym} 120 2410 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 120 2440 0 1 {name=l130 lab=vdd}
T {slvt on the core's gate: about 16 uA, falling 14 % from -40 to 125 C, so it adds cold current
without taking current off the hot start (band 0 at VC_LO, ff 125 C rscale 1.2)} 160 2485 0 0 0.2 0.2 {}
C {capa.sym} 1000 2180 0 0 {name=CW_hd value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 2150 0 1 {name=l123 lab=hd}
C {lab_pin.sym} 1000 2210 0 1 {name=l124 lab=vss}
T {wire load of hd} 1030 2225 0 0 0.2 0.2 {}
C {capa.sym} 1450 2180 0 0 {name=CW_hm value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 2150 0 1 {name=l125 lab=hm}
C {lab_pin.sym} 1450 2210 0 1 {name=l126 lab=vss}
T {wire load of hm} 1480 2225 0 0 0.2 0.2 {}
C {capa.sym} 100 1400 0 0 {name=CW_pb value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 1370 0 1 {name=l67 lab=pb}
C {lab_pin.sym} 100 1430 0 1 {name=l68 lab=vss}
T {wire load of pb} 130 1445 0 0 0.2 0.2 {}
C {capa.sym} 550 1400 0 0 {name=CW_nb value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 550 1370 0 1 {name=l69 lab=nb}
C {lab_pin.sym} 550 1430 0 1 {name=l70 lab=vss}
T {wire load of nb} 580 1445 0 0 0.2 0.2 {}
C {capa.sym} 1000 1400 0 0 {name=CW_sr value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 1370 0 1 {name=l71 lab=sr}
C {lab_pin.sym} 1000 1430 0 1 {name=l72 lab=vss}
T {wire load of sr} 1030 1445 0 0 0.2 0.2 {}
C {capa.sym} 1450 1400 0 0 {name=CW_su value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 1370 0 1 {name=l73 lab=su}
C {lab_pin.sym} 1450 1430 0 1 {name=l74 lab=vss}
T {wire load of su} 1480 1445 0 0 0.2 0.2 {}
C {capa.sym} 100 1660 0 0 {name=CW_pg value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 1630 0 1 {name=l75 lab=pg}
C {lab_pin.sym} 100 1690 0 1 {name=l76 lab=vss}
T {wire load of pg} 130 1705 0 0 0.2 0.2 {}
C {capa.sym} 550 1660 0 0 {name=CW_pt value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 550 1630 0 1 {name=l77 lab=pt}
C {lab_pin.sym} 550 1690 0 1 {name=l78 lab=vss}
T {wire load of pt} 580 1705 0 0 0.2 0.2 {}
C {capa.sym} 1000 1660 0 0 {name=CW_pn value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1000 1630 0 1 {name=l79 lab=pn}
C {lab_pin.sym} 1000 1690 0 1 {name=l80 lab=vss}
T {wire load of pn} 1030 1705 0 0 0.2 0.2 {}
C {capa.sym} 1450 1660 0 0 {name=CW_pp value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1450 1630 0 1 {name=l81 lab=pp}
C {lab_pin.sym} 1450 1690 0 1 {name=l82 lab=vss}
T {wire load of pp} 1480 1705 0 0 0.2 0.2 {}
