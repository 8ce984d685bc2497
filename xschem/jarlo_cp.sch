v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_cp: current-steering charge pump with a 7-bit trim DAC, I_cp = code * I_u, I_u = VDD/(8 R_ref).
The dn sink is the DAC (binary NMOS units, each a two-device stack) under one regulated cascode NCAS: OTA3 holds the units' drains g at the
master's drain xm (cascode NCM), so I_dn does not move with vcp or code. The up source NPU is servoed by OTA2 so that the dummy d equals vcp
in idle: I_up = I_dn at the present vcp. up/upb, dn/dnb steer to vcp or d; en low opens the vcp paths (NPEV, NNEV) and joins their inner
nodes m1, m2 to d (NPED, NNED), held at vcp by the servo: every node stays driven, the open switches see VDS near 0: pump off, vcp untouched.
OTA1 forces x = vref = VDD/2 across R_ref, so I_cp R2 and VDD cancel in the loop bandwidth. 62 transistors.} 0 -380 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=up}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=upb}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=dn}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=dnb}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=en}
C {iopin.sym} -300 10 0 0 {name=p8 lab=trim0}
C {iopin.sym} -300 40 0 0 {name=p9 lab=trim1}
C {iopin.sym} -300 70 0 0 {name=p10 lab=trim2}
C {iopin.sym} -300 100 0 0 {name=p11 lab=trim3}
C {iopin.sym} -300 130 0 0 {name=p12 lab=trim4}
C {iopin.sym} -300 160 0 0 {name=p13 lab=trim5}
C {iopin.sym} -300 190 0 0 {name=p15 lab=trim6}
C {iopin.sym} -300 220 0 0 {name=p14 lab=vcp}
C {res.sym} 100 100 0 0 {name=RA value=\{200k*rscale\} m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=vref}
T {divider top: vref = VDD/2; 200k keeps it at 1.75 uA} 140 80 0 0 0.15 0.15 {}
C {res.sym} 620 100 0 0 {name=RB value=\{200k*rscale\} m=1}
C {lab_pin.sym} 620 70 0 1 {name=l3 lab=vref}
C {lab_pin.sym} 620 130 0 1 {name=l4 lab=vss}
T {divider bottom, equal to RA} 660 80 0 0 0.15 0.15 {}
C {res.sym} 1140 100 0 0 {name=RREF value=\{35.8k*rscale\} m=1}
C {lab_pin.sym} 1140 70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 1140 130 0 1 {name=l6 lab=x}
T {R_ref, the filter's kind: I(M0) = VDD/(2 R_ref) = 4 I_u; 35.8k sets I_u = 2.4 uA at tt, which puts the N = 16 trims of tt, ss and ff inside the middle half of codes 8-127 (WL-10)} 1180 80 0 0 0.15 0.15 {}
C {nfet.sym} 1660 100 0 0 {name=NMR0 model=nmos_lvt nfin=4 m=4}
C {lab_pin.sym} 1680 70 0 1 {name=l7 lab=xm}
C {lab_pin.sym} 1680 130 0 1 {name=l8 lab=cm}
C {lab_pin.sym} 1680 100 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1640 100 0 0 {name=l10 lab=nb}
T {stack top of the master, as NMC of the DAC bits; its drain xm sits below the cascode NCM, as g below NCAS} 1770 80 0 0 0.15 0.15 {}
C {nfet.sym} 100 300 0 0 {name=NM0 model=nmos_lvt nfin=4 m=4}
C {lab_pin.sym} 120 270 0 1 {name=l11 lab=cm}
C {lab_pin.sym} 120 330 0 1 {name=l12 lab=s0}
C {lab_pin.sym} 120 300 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 80 300 0 0 {name=l14 lab=nb}
T {master: 4 DAC units, so I_u = I(M0)/4; nfin 4 a unit keeps it near weak inversion (low Vdsat)} 210 280 0 0 0.15 0.15 {}
C {nfet.sym} 620 300 0 0 {name=NMS0 model=nmos_rvt nfin=4 m=4}
C {lab_pin.sym} 640 270 0 1 {name=l15 lab=s0}
C {lab_pin.sym} 640 330 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 640 300 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 600 300 0 0 {name=l18 lab=vdd}
T {always-on copy of the trim switches (same drop as NMT at m 4)} 730 280 0 0 0.15 0.15 {}
C {res.sym} 1140 300 0 0 {name=RT1 value=\{100k*rscale\} m=1}
C {lab_pin.sym} 1140 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1140 330 0 1 {name=l20 lab=t1}
T {OTA1 tail, about 1.5 uA; a resistor needs no bias and starts by itself} 1180 280 0 0 0.15 0.15 {}
C {pfet.sym} 1660 300 0 0 {name=NA1 model=pmos_slvt nfin=2 m=2}
C {lab_pin.sym} 1680 270 0 1 {name=l21 lab=t1}
C {lab_pin.sym} 1680 330 0 1 {name=l22 lab=oa1}
C {lab_pin.sym} 1680 300 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1640 300 0 0 {name=l24 lab=x}
T {OTA1 pair: slvt PMOS works at 0.35 V common mode on 0.665 V} 1770 280 0 0 0.15 0.15 {}
C {pfet.sym} 100 500 0 0 {name=NA2 model=pmos_slvt nfin=2 m=2}
C {lab_pin.sym} 120 470 0 1 {name=l25 lab=t1}
C {lab_pin.sym} 120 530 0 1 {name=l26 lab=nb}
C {lab_pin.sym} 120 500 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 80 500 0 0 {name=l28 lab=vref}
T {OTA1 pair, output side: nb rises while x > vref} 210 480 0 0 0.15 0.15 {}
C {nfet.sym} 620 500 0 0 {name=NA3 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 640 470 0 1 {name=l29 lab=oa1}
C {lab_pin.sym} 640 530 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 640 500 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 600 500 0 0 {name=l32 lab=oa1}
T {OTA1 mirror diode: its VGS sits near nb, low systematic offset} 730 480 0 0 0.15 0.15 {}
C {nfet.sym} 1140 500 0 0 {name=NA4 model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1160 470 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 1160 530 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1160 500 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1120 500 0 0 {name=l36 lab=oa1}
T {OTA1 mirror output} 1250 480 0 0 0.15 0.15 {}
C {capa.sym} 1660 500 0 0 {name=CNB value=\{0.5p*cscale\} m=1}
C {lab_pin.sym} 1660 470 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 1660 530 0 1 {name=l38 lab=vss}
T {dominant pole of the x loop; filters the DAC bias noise} 1700 480 0 0 0.15 0.15 {}
C {nfet.sym} 100 700 0 0 {name=NMD0 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 120 670 0 1 {name=l39 lab=c0}
C {lab_pin.sym} 120 730 0 1 {name=l40 lab=s1}
C {lab_pin.sym} 120 700 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 80 700 0 0 {name=l42 lab=nb}
T {DAC bit 0: one unit, 3 uA} 210 680 0 0 0.15 0.15 {}
C {nfet.sym} 620 700 0 0 {name=NMD1 model=nmos_lvt nfin=4 m=2}
C {lab_pin.sym} 640 670 0 1 {name=l43 lab=c1}
C {lab_pin.sym} 640 730 0 1 {name=l44 lab=s2}
C {lab_pin.sym} 640 700 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 600 700 0 0 {name=l46 lab=nb}
T {DAC bit 1: 2 units} 730 680 0 0 0.15 0.15 {}
C {nfet.sym} 1140 700 0 0 {name=NMD2 model=nmos_lvt nfin=4 m=4}
C {lab_pin.sym} 1160 670 0 1 {name=l47 lab=c2}
C {lab_pin.sym} 1160 730 0 1 {name=l48 lab=s3}
C {lab_pin.sym} 1160 700 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1120 700 0 0 {name=l50 lab=nb}
T {DAC bit 2: 4 units} 1250 680 0 0 0.15 0.15 {}
C {nfet.sym} 1660 700 0 0 {name=NMD3 model=nmos_lvt nfin=4 m=8}
C {lab_pin.sym} 1680 670 0 1 {name=l51 lab=c3}
C {lab_pin.sym} 1680 730 0 1 {name=l52 lab=s4}
C {lab_pin.sym} 1680 700 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1640 700 0 0 {name=l54 lab=nb}
T {DAC bit 3: 8 units} 1770 680 0 0 0.15 0.15 {}
C {nfet.sym} 100 900 0 0 {name=NMD4 model=nmos_lvt nfin=4 m=16}
C {lab_pin.sym} 120 870 0 1 {name=l55 lab=c4}
C {lab_pin.sym} 120 930 0 1 {name=l56 lab=s5}
C {lab_pin.sym} 120 900 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 80 900 0 0 {name=l58 lab=nb}
T {DAC bit 4: 16 units} 210 880 0 0 0.15 0.15 {}
C {nfet.sym} 620 900 0 0 {name=NMD5 model=nmos_lvt nfin=4 m=32}
C {lab_pin.sym} 640 870 0 1 {name=l59 lab=c5}
C {lab_pin.sym} 640 930 0 1 {name=l60 lab=s6}
C {lab_pin.sym} 640 900 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 600 900 0 0 {name=l62 lab=nb}
T {DAC bit 5: 32 units} 730 880 0 0 0.15 0.15 {}
C {nfet.sym} 1140 900 0 0 {name=NMT0 model=nmos_rvt nfin=4 m=1}
C {lab_pin.sym} 1160 870 0 1 {name=l63 lab=s1}
C {lab_pin.sym} 1160 930 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1160 900 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1120 900 0 0 {name=l66 lab=trim0}
T {trim switch bit 0, full VGS: few mV drop, adds degeneration; rvt: an off switch leaks little at 125 C} 1250 880 0 0 0.15 0.15 {}
C {nfet.sym} 1660 900 0 0 {name=NMT1 model=nmos_rvt nfin=4 m=2}
C {lab_pin.sym} 1680 870 0 1 {name=l67 lab=s2}
C {lab_pin.sym} 1680 930 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1680 900 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1640 900 0 0 {name=l70 lab=trim1}
T {trim switch bit 1, scaled with its bit} 1770 880 0 0 0.15 0.15 {}
C {nfet.sym} 100 1100 0 0 {name=NMT2 model=nmos_rvt nfin=4 m=4}
C {lab_pin.sym} 120 1070 0 1 {name=l71 lab=s3}
C {lab_pin.sym} 120 1130 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 120 1100 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 80 1100 0 0 {name=l74 lab=trim2}
T {trim switch bit 2} 210 1080 0 0 0.15 0.15 {}
C {nfet.sym} 620 1100 0 0 {name=NMT3 model=nmos_rvt nfin=4 m=8}
C {lab_pin.sym} 640 1070 0 1 {name=l75 lab=s4}
C {lab_pin.sym} 640 1130 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 640 1100 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 600 1100 0 0 {name=l78 lab=trim3}
T {trim switch bit 3} 730 1080 0 0 0.15 0.15 {}
C {nfet.sym} 1140 1100 0 0 {name=NMT4 model=nmos_rvt nfin=4 m=16}
C {lab_pin.sym} 1160 1070 0 1 {name=l79 lab=s5}
C {lab_pin.sym} 1160 1130 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1160 1100 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1120 1100 0 0 {name=l82 lab=trim4}
T {trim switch bit 4} 1250 1080 0 0 0.15 0.15 {}
C {nfet.sym} 1660 1100 0 0 {name=NMT5 model=nmos_rvt nfin=4 m=32}
C {lab_pin.sym} 1680 1070 0 1 {name=l83 lab=s6}
C {lab_pin.sym} 1680 1130 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1680 1100 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1640 1100 0 0 {name=l86 lab=trim5}
T {trim switch bit 5} 1770 1080 0 0 0.15 0.15 {}
C {nfet.sym} 100 1300 0 0 {name=NMC0 model=nmos_lvt nfin=4 m=1}
C {lab_pin.sym} 120 1270 0 1 {name=l87 lab=g}
C {lab_pin.sym} 120 1330 0 1 {name=l88 lab=c0}
C {lab_pin.sym} 120 1300 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 80 1300 0 0 {name=l90 lab=nb}
T {stack top of bit 0: same gate, a 2L device per bit keeps I_cp = code I_u and raises r_out} 210 1280 0 0 0.15 0.15 {}
C {nfet.sym} 620 1300 0 0 {name=NMC1 model=nmos_lvt nfin=4 m=2}
C {lab_pin.sym} 640 1270 0 1 {name=l91 lab=g}
C {lab_pin.sym} 640 1330 0 1 {name=l92 lab=c1}
C {lab_pin.sym} 640 1300 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 600 1300 0 0 {name=l94 lab=nb}
T {stack top of bit 1: same gate, a 2L device per bit keeps I_cp = code I_u and raises r_out} 730 1280 0 0 0.15 0.15 {}
C {nfet.sym} 1140 1300 0 0 {name=NMC2 model=nmos_lvt nfin=4 m=4}
C {lab_pin.sym} 1160 1270 0 1 {name=l95 lab=g}
C {lab_pin.sym} 1160 1330 0 1 {name=l96 lab=c2}
C {lab_pin.sym} 1160 1300 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1120 1300 0 0 {name=l98 lab=nb}
T {stack top of bit 2: same gate, a 2L device per bit keeps I_cp = code I_u and raises r_out} 1250 1280 0 0 0.15 0.15 {}
C {nfet.sym} 1660 1300 0 0 {name=NMC3 model=nmos_lvt nfin=4 m=8}
C {lab_pin.sym} 1680 1270 0 1 {name=l99 lab=g}
C {lab_pin.sym} 1680 1330 0 1 {name=l100 lab=c3}
C {lab_pin.sym} 1680 1300 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1640 1300 0 0 {name=l102 lab=nb}
T {stack top of bit 3: same gate, a 2L device per bit keeps I_cp = code I_u and raises r_out} 1770 1280 0 0 0.15 0.15 {}
C {nfet.sym} 100 1500 0 0 {name=NMC4 model=nmos_lvt nfin=4 m=16}
C {lab_pin.sym} 120 1470 0 1 {name=l103 lab=g}
C {lab_pin.sym} 120 1530 0 1 {name=l104 lab=c4}
C {lab_pin.sym} 120 1500 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 80 1500 0 0 {name=l106 lab=nb}
T {stack top of bit 4: same gate, a 2L device per bit keeps I_cp = code I_u and raises r_out} 210 1480 0 0 0.15 0.15 {}
C {nfet.sym} 620 1500 0 0 {name=NMC5 model=nmos_lvt nfin=4 m=32}
C {lab_pin.sym} 640 1470 0 1 {name=l107 lab=g}
C {lab_pin.sym} 640 1530 0 1 {name=l108 lab=c5}
C {lab_pin.sym} 640 1500 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 600 1500 0 0 {name=l110 lab=nb}
T {stack top of bit 5: same gate, a 2L device per bit keeps I_cp = code I_u and raises r_out} 730 1480 0 0 0.15 0.15 {}
C {pfet.sym} 1140 1500 0 0 {name=NPU model=pmos_lvt nfin=4 m=30}
C {lab_pin.sym} 1160 1470 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1160 1530 0 1 {name=l112 lab=a}
C {lab_pin.sym} 1160 1500 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1120 1500 0 0 {name=l114 lab=pu}
T {up source, 120 fins: about 1 uA a fin at code 40, saturated at 0.18 V; gate servoed by OTA2} 1250 1480 0 0 0.15 0.15 {}
C {capa.sym} 1660 1500 0 0 {name=CPU value=\{4p*cscale\} m=1}
C {lab_pin.sym} 1660 1470 0 1 {name=l115 lab=pu}
C {lab_pin.sym} 1660 1530 0 1 {name=l116 lab=vdd}
T {dominant pole of the servo (below the dummy pole), referred to vdd; holds pu through 4 ns pulses} 1700 1480 0 0 0.15 0.15 {}
C {pfet.sym} 100 1700 0 0 {name=NPSV model=pmos_slvt nfin=4 m=16}
C {lab_pin.sym} 120 1670 0 1 {name=l117 lab=m1}
C {lab_pin.sym} 120 1730 0 1 {name=l118 lab=a}
C {lab_pin.sym} 120 1700 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 80 1700 0 0 {name=l120 lab=upb}
T {up to vcp: 64 fins, under 10 mV at high vcp, a cascode at low vcp} 210 1680 0 0 0.15 0.15 {}
C {pfet.sym} 620 1700 0 0 {name=NPEV model=pmos_lvt nfin=4 m=32}
C {lab_pin.sym} 640 1670 0 1 {name=l121 lab=vcp}
C {lab_pin.sym} 640 1730 0 1 {name=l122 lab=m1}
C {lab_pin.sym} 640 1700 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 600 1700 0 0 {name=l124 lab=enb}
T {enable in the up path: lvt, 128 fins (a small drop at the window's ends); its off leakage into vcp is what en low leaves} 730 1680 0 0 0.15 0.15 {}
C {pfet.sym} 1140 1700 0 0 {name=NPSD model=pmos_slvt nfin=4 m=16}
C {lab_pin.sym} 1160 1670 0 1 {name=l125 lab=m3}
C {lab_pin.sym} 1160 1730 0 1 {name=l126 lab=a}
C {lab_pin.sym} 1160 1700 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1120 1700 0 0 {name=l128 lab=up}
T {up to the dummy: matches NPSV} 1250 1680 0 0 0.15 0.15 {}
C {pfet.sym} 1660 1700 0 0 {name=NPDD model=pmos_lvt nfin=4 m=32}
C {lab_pin.sym} 1680 1670 0 1 {name=l129 lab=d}
C {lab_pin.sym} 1680 1730 0 1 {name=l130 lab=m3}
C {lab_pin.sym} 1680 1700 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1640 1700 0 0 {name=l132 lab=vss}
T {always on: copies NPEV so node a sits alike in both states} 1770 1680 0 0 0.15 0.15 {}
C {pfet.sym} 100 1900 0 0 {name=NPED model=pmos_slvt nfin=4 m=16}
C {lab_pin.sym} 120 1870 0 1 {name=l133 lab=d}
C {lab_pin.sym} 120 1930 0 1 {name=l134 lab=m1}
C {lab_pin.sym} 120 1900 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 80 1900 0 0 {name=l136 lab=en}
T {en low: joins m1 to the dummy d (held at vcp by the servo): m1 never floats, NPEV sees VDS near 0 (no leakage), and the up current reaches d at full size (64 fins, as NPSV)} 210 1880 0 0 0.15 0.15 {}
C {nfet.sym} 620 1900 0 0 {name=NNSV model=nmos_slvt nfin=4 m=12}
C {lab_pin.sym} 640 1870 0 1 {name=l137 lab=b}
C {lab_pin.sym} 640 1930 0 1 {name=l138 lab=m2}
C {lab_pin.sym} 640 1900 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 600 1900 0 0 {name=l140 lab=dn}
T {dn from vcp: 48 fins, under 10 mV at low vcp, a cascode at high vcp} 730 1880 0 0 0.15 0.15 {}
C {nfet.sym} 1140 1900 0 0 {name=NNEV model=nmos_lvt nfin=4 m=48}
C {lab_pin.sym} 1160 1870 0 1 {name=l141 lab=m2}
C {lab_pin.sym} 1160 1930 0 1 {name=l142 lab=vcp}
C {lab_pin.sym} 1160 1900 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1120 1900 0 0 {name=l144 lab=en}
T {enable in the dn path: lvt for low off leakage, 192 fins: 10 mV at VC_LO and code 97 (ff 125 C), headroom for NCAS} 1250 1880 0 0 0.15 0.15 {}
C {nfet.sym} 1660 1900 0 0 {name=NNSD model=nmos_slvt nfin=4 m=12}
C {lab_pin.sym} 1680 1870 0 1 {name=l145 lab=b}
C {lab_pin.sym} 1680 1930 0 1 {name=l146 lab=m4}
C {lab_pin.sym} 1680 1900 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1640 1900 0 0 {name=l148 lab=dnb}
T {dn from the dummy: matches NNSV} 1770 1880 0 0 0.15 0.15 {}
C {nfet.sym} 100 2100 0 0 {name=NNDD model=nmos_lvt nfin=4 m=48}
C {lab_pin.sym} 120 2070 0 1 {name=l149 lab=m4}
C {lab_pin.sym} 120 2130 0 1 {name=l150 lab=d}
C {lab_pin.sym} 120 2100 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 80 2100 0 0 {name=l152 lab=vdd}
T {always on: copies NNEV (192 fins) so node b sits alike in both states} 210 2080 0 0 0.15 0.15 {}
C {nfet.sym} 620 2100 0 0 {name=NNED model=nmos_slvt nfin=4 m=12}
C {lab_pin.sym} 640 2070 0 1 {name=l153 lab=m2}
C {lab_pin.sym} 640 2130 0 1 {name=l154 lab=d}
C {lab_pin.sym} 640 2100 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 600 2100 0 0 {name=l156 lab=enb}
T {en low: joins m2 to d: m2 never floats, NNEV sees VDS near 0, and the dn current leaves d at full size (48 fins, as NNSV)} 730 2080 0 0 0.15 0.15 {}
C {pfet.sym} 1140 2100 0 0 {name=NIP model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1160 2070 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1160 2130 0 1 {name=l158 lab=enb}
C {lab_pin.sym} 1160 2100 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1120 2100 0 0 {name=l160 lab=en}
T {en inverter, static} 1250 2080 0 0 0.15 0.15 {}
C {nfet.sym} 1660 2100 0 0 {name=NIN model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1680 2070 0 1 {name=l161 lab=enb}
C {lab_pin.sym} 1680 2130 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1680 2100 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1640 2100 0 0 {name=l164 lab=en}
T {en inverter, static} 1770 2080 0 0 0.15 0.15 {}
C {capa.sym} 100 2300 0 0 {name=CD value=\{0.3p*cscale\} m=1}
C {lab_pin.sym} 100 2270 0 1 {name=l165 lab=d}
C {lab_pin.sym} 100 2330 0 1 {name=l166 lab=vss}
T {dummy node: 50 ps of I_cp moves it 20 mV; sets the servo's second pole} 140 2280 0 0 0.15 0.15 {}
C {res.sym} 620 2300 0 0 {name=RT2 value=\{200k*rscale\} m=1}
C {lab_pin.sym} 620 2270 0 1 {name=l167 lab=t2}
C {lab_pin.sym} 620 2330 0 1 {name=l168 lab=vss}
T {OTA2 tail: 0.3 to 1 uA over the window, weak-inversion pair} 660 2280 0 0 0.15 0.15 {}
C {nfet.sym} 1140 2300 0 0 {name=NB1 model=nmos_slvt nfin=2 m=2}
C {lab_pin.sym} 1160 2270 0 1 {name=l169 lab=ob1}
C {lab_pin.sym} 1160 2330 0 1 {name=l170 lab=t2}
C {lab_pin.sym} 1160 2300 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1120 2300 0 0 {name=l172 lab=d}
T {OTA2 pair: slvt NMOS still conducts at 0.2 V common mode} 1250 2280 0 0 0.15 0.15 {}
C {nfet.sym} 1660 2300 0 0 {name=NB2 model=nmos_slvt nfin=2 m=2}
C {lab_pin.sym} 1680 2270 0 1 {name=l173 lab=pu}
C {lab_pin.sym} 1680 2330 0 1 {name=l174 lab=t2}
C {lab_pin.sym} 1680 2300 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1640 2300 0 0 {name=l176 lab=vcp}
T {OTA2 pair: pu rises while d > vcp, I_up follows I_dn} 1770 2280 0 0 0.15 0.15 {}
C {pfet.sym} 100 2500 0 0 {name=NB3 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 120 2470 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 120 2530 0 1 {name=l178 lab=ob1}
C {lab_pin.sym} 120 2500 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 80 2500 0 0 {name=l180 lab=ob1}
T {OTA2 mirror diode: its VSG sits near pu} 210 2480 0 0 0.15 0.15 {}
C {pfet.sym} 620 2500 0 0 {name=NB4 model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 640 2470 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 640 2530 0 1 {name=l182 lab=pu}
C {lab_pin.sym} 640 2500 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 600 2500 0 0 {name=l184 lab=ob1}
T {OTA2 mirror output} 730 2480 0 0 0.15 0.15 {}
T {wire load of every local net, 0.15 fF each} 100 2710 0 0 0.2 0.2 {}
C {capa.sym} 100 2800 0 0 {name=CW1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 2770 0 1 {name=l185 lab=vref}
C {lab_pin.sym} 100 2830 0 1 {name=l186 lab=vss}
C {capa.sym} 220 2800 0 0 {name=CW2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 2770 0 1 {name=l187 lab=x}
C {lab_pin.sym} 220 2830 0 1 {name=l188 lab=vss}
C {capa.sym} 340 2800 0 0 {name=CW3 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 2770 0 1 {name=l189 lab=cm}
C {lab_pin.sym} 340 2830 0 1 {name=l190 lab=vss}
C {capa.sym} 460 2800 0 0 {name=CW4 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 460 2770 0 1 {name=l191 lab=s0}
C {lab_pin.sym} 460 2830 0 1 {name=l192 lab=vss}
C {capa.sym} 580 2800 0 0 {name=CW5 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 580 2770 0 1 {name=l193 lab=t1}
C {lab_pin.sym} 580 2830 0 1 {name=l194 lab=vss}
C {capa.sym} 700 2800 0 0 {name=CW6 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 700 2770 0 1 {name=l195 lab=oa1}
C {lab_pin.sym} 700 2830 0 1 {name=l196 lab=vss}
C {capa.sym} 820 2800 0 0 {name=CW7 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 820 2770 0 1 {name=l197 lab=nb}
C {lab_pin.sym} 820 2830 0 1 {name=l198 lab=vss}
C {capa.sym} 940 2800 0 0 {name=CW8 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 940 2770 0 1 {name=l199 lab=s1}
C {lab_pin.sym} 940 2830 0 1 {name=l200 lab=vss}
C {capa.sym} 1060 2800 0 0 {name=CW9 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1060 2770 0 1 {name=l201 lab=s2}
C {lab_pin.sym} 1060 2830 0 1 {name=l202 lab=vss}
C {capa.sym} 1180 2800 0 0 {name=CW10 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1180 2770 0 1 {name=l203 lab=s3}
C {lab_pin.sym} 1180 2830 0 1 {name=l204 lab=vss}
C {capa.sym} 100 2920 0 0 {name=CW11 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 2890 0 1 {name=l205 lab=s4}
C {lab_pin.sym} 100 2950 0 1 {name=l206 lab=vss}
C {capa.sym} 220 2920 0 0 {name=CW12 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 2890 0 1 {name=l207 lab=s5}
C {lab_pin.sym} 220 2950 0 1 {name=l208 lab=vss}
C {capa.sym} 340 2920 0 0 {name=CW13 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 2890 0 1 {name=l209 lab=s6}
C {lab_pin.sym} 340 2950 0 1 {name=l210 lab=vss}
C {capa.sym} 460 2920 0 0 {name=CW14 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 460 2890 0 1 {name=l211 lab=c0}
C {lab_pin.sym} 460 2950 0 1 {name=l212 lab=vss}
C {capa.sym} 580 2920 0 0 {name=CW15 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 580 2890 0 1 {name=l213 lab=c1}
C {lab_pin.sym} 580 2950 0 1 {name=l214 lab=vss}
C {capa.sym} 700 2920 0 0 {name=CW16 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 700 2890 0 1 {name=l215 lab=c2}
C {lab_pin.sym} 700 2950 0 1 {name=l216 lab=vss}
C {capa.sym} 820 2920 0 0 {name=CW17 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 820 2890 0 1 {name=l217 lab=c3}
C {lab_pin.sym} 820 2950 0 1 {name=l218 lab=vss}
C {capa.sym} 940 2920 0 0 {name=CW18 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 940 2890 0 1 {name=l219 lab=c4}
C {lab_pin.sym} 940 2950 0 1 {name=l220 lab=vss}
C {capa.sym} 1060 2920 0 0 {name=CW19 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1060 2890 0 1 {name=l221 lab=c5}
C {lab_pin.sym} 1060 2950 0 1 {name=l222 lab=vss}
C {capa.sym} 1180 2920 0 0 {name=CW20 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1180 2890 0 1 {name=l223 lab=b}
C {lab_pin.sym} 1180 2950 0 1 {name=l224 lab=vss}
C {capa.sym} 100 3040 0 0 {name=CW21 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 3010 0 1 {name=l225 lab=a}
C {lab_pin.sym} 100 3070 0 1 {name=l226 lab=vss}
C {capa.sym} 220 3040 0 0 {name=CW22 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 3010 0 1 {name=l227 lab=pu}
C {lab_pin.sym} 220 3070 0 1 {name=l228 lab=vss}
C {capa.sym} 340 3040 0 0 {name=CW23 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 3010 0 1 {name=l229 lab=m1}
C {lab_pin.sym} 340 3070 0 1 {name=l230 lab=vss}
C {capa.sym} 460 3040 0 0 {name=CW24 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 460 3010 0 1 {name=l231 lab=m2}
C {lab_pin.sym} 460 3070 0 1 {name=l232 lab=vss}
C {capa.sym} 580 3040 0 0 {name=CW25 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 580 3010 0 1 {name=l233 lab=m3}
C {lab_pin.sym} 580 3070 0 1 {name=l234 lab=vss}
C {capa.sym} 700 3040 0 0 {name=CW26 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 700 3010 0 1 {name=l235 lab=m4}
C {lab_pin.sym} 700 3070 0 1 {name=l236 lab=vss}
C {capa.sym} 820 3040 0 0 {name=CW27 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 820 3010 0 1 {name=l237 lab=d}
C {lab_pin.sym} 820 3070 0 1 {name=l238 lab=vss}
C {capa.sym} 940 3040 0 0 {name=CW28 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 940 3010 0 1 {name=l239 lab=enb}
C {lab_pin.sym} 940 3070 0 1 {name=l240 lab=vss}
C {capa.sym} 1060 3040 0 0 {name=CW29 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1060 3010 0 1 {name=l241 lab=t2}
C {lab_pin.sym} 1060 3070 0 1 {name=l242 lab=vss}
C {capa.sym} 1180 3040 0 0 {name=CW30 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1180 3010 0 1 {name=l243 lab=ob1}
C {lab_pin.sym} 1180 3070 0 1 {name=l244 lab=vss}
C {nfet.sym} 100 3300 0 0 {name=NMD6 model=nmos_lvt nfin=4 m=64}
C {lab_pin.sym} 120 3270 0 1 {name=l901 lab=c6}
C {lab_pin.sym} 120 3330 0 1 {name=l902 lab=s7}
C {lab_pin.sym} 120 3300 0 1 {name=l903 lab=vss}
C {lab_pin.sym} 80 3300 0 0 {name=l904 lab=nb}
T {DAC bit 6: 64 units (the seventh bit, WL-10: codes to 127 keep the trim off its ends over the corners)} 210 3280 0 0 0.15 0.15 {}
C {nfet.sym} 620 3300 0 0 {name=NMT6 model=nmos_rvt nfin=4 m=64}
C {lab_pin.sym} 640 3270 0 1 {name=l905 lab=s7}
C {lab_pin.sym} 640 3330 0 1 {name=l906 lab=vss}
C {lab_pin.sym} 640 3300 0 1 {name=l907 lab=vss}
C {lab_pin.sym} 600 3300 0 0 {name=l908 lab=trim6}
T {trim switch bit 6} 730 3280 0 0 0.15 0.15 {}
C {nfet.sym} 1140 3300 0 0 {name=NMC6 model=nmos_lvt nfin=4 m=64}
C {lab_pin.sym} 1160 3270 0 1 {name=l909 lab=g}
C {lab_pin.sym} 1160 3330 0 1 {name=l910 lab=c6}
C {lab_pin.sym} 1160 3300 0 1 {name=l911 lab=vss}
C {lab_pin.sym} 1120 3300 0 0 {name=l912 lab=nb}
T {stack top of bit 6, as the other bits} 1250 3280 0 0 0.15 0.15 {}
C {capa.sym} 1300 3040 0 0 {name=CW31 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1300 3010 0 1 {name=l913 lab=s7}
C {lab_pin.sym} 1300 3070 0 1 {name=l914 lab=vss}
C {capa.sym} 1420 3040 0 0 {name=CW32 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1420 3010 0 1 {name=l915 lab=c6}
C {lab_pin.sym} 1420 3070 0 1 {name=l916 lab=vss}
T {dn sink's regulated cascode (NCAS, OTA3) and the master's matching cascode (NCM): every DAC unit and the master
work at one drain voltage xm, whatever vcp and the code} 100 3520 0 0 0.3 0.3 {}
C {nfet.sym} 100 3700 0 0 {name=NCM model=nmos_slvt nfin=4 m=8}
C {lab_pin.sym} 120 3670 0 1 {name=l5001 lab=x}
C {lab_pin.sym} 120 3730 0 1 {name=l5002 lab=xm}
C {lab_pin.sym} 120 3700 0 1 {name=l5003 lab=vss}
C {lab_pin.sym} 80 3700 0 0 {name=l5004 lab=vcb}
T {master cascode: x at VDD/2 over it, the master stack below at xm; 32 slvt fins at 4 I_u (weak inversion)} 210 3680 0 0 0.15 0.15 {}
C {res.sym} 620 3700 0 0 {name=RDB value=\{200k*rscale\} m=1}
C {lab_pin.sym} 620 3670 0 1 {name=l5005 lab=vdd}
C {lab_pin.sym} 620 3730 0 1 {name=l5006 lab=vcb}
T {bias of NDB, about 2 uA} 660 3680 0 0 0.15 0.15 {}
C {nfet.sym} 1140 3700 0 0 {name=NDB model=nmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1160 3670 0 1 {name=l5007 lab=vcb}
C {lab_pin.sym} 1160 3730 0 1 {name=l5008 lab=vss}
C {lab_pin.sym} 1160 3700 0 1 {name=l5009 lab=vss}
C {lab_pin.sym} 1120 3700 0 0 {name=l5010 lab=vcb}
T {diode for NCM's gate: lvt at a higher density than NCM, so xm = VGS(NDB) - VGS(NCM) = 0.10 V cold to 0.12 V hot (rises with kT/q, as the units' saturation voltage)} 1250 3680 0 0 0.15 0.15 {}
C {nfet.sym} 1660 3700 0 0 {name=NCAS model=nmos_rvt nfin=4 m=32}
C {lab_pin.sym} 1680 3670 0 1 {name=l5011 lab=b}
C {lab_pin.sym} 1680 3730 0 1 {name=l5012 lab=g}
C {lab_pin.sym} 1680 3700 0 1 {name=l5013 lab=vss}
C {lab_pin.sym} 1640 3700 0 0 {name=l5014 lab=vcas}
T {regulated cascode of all DAC units: 128 fins; rvt keeps vcas inside OTA3's output range from code 1 (0.27 V at 125 C) to code 127 at VC_LO (0.63 V at ff 125 C)} 1770 3680 0 0 0.15 0.15 {}
C {capa.sym} 100 3900 0 0 {name=CCAS value=\{1p*cscale\} m=1}
C {lab_pin.sym} 100 3870 0 1 {name=l5015 lab=vcas}
C {lab_pin.sym} 100 3930 0 1 {name=l5016 lab=vss}
T {dominant pole of the cascode loop; holds vcas through the pulses} 140 3880 0 0 0.15 0.15 {}
C {pfet.sym} 620 3900 0 0 {name=NPF1 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 640 3870 0 1 {name=l5017 lab=sg}
C {lab_pin.sym} 640 3930 0 1 {name=l5018 lab=vss}
C {lab_pin.sym} 640 3900 0 1 {name=l5019 lab=vdd}
C {lab_pin.sym} 600 3900 0 0 {name=l5020 lab=g}
T {level shift: g up by a VSG, for OTA3's NMOS pair} 730 3880 0 0 0.15 0.15 {}
C {res.sym} 1140 3900 0 0 {name=RF1 value=\{300k*rscale\} m=1}
C {lab_pin.sym} 1140 3870 0 1 {name=l5021 lab=vdd}
C {lab_pin.sym} 1140 3930 0 1 {name=l5022 lab=sg}
T {follower bias, about 1.2 uA} 1180 3880 0 0 0.15 0.15 {}
C {pfet.sym} 1660 3900 0 0 {name=NPF2 model=pmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1680 3870 0 1 {name=l5023 lab=sxm}
C {lab_pin.sym} 1680 3930 0 1 {name=l5024 lab=vss}
C {lab_pin.sym} 1680 3900 0 1 {name=l5025 lab=vdd}
C {lab_pin.sym} 1640 3900 0 0 {name=l5026 lab=xm}
T {level shift of xm: equal to NPF1 with equal bias, so no offset by design} 1770 3880 0 0 0.15 0.15 {}
C {res.sym} 100 4100 0 0 {name=RF2 value=\{300k*rscale\} m=1}
C {lab_pin.sym} 100 4070 0 1 {name=l5027 lab=vdd}
C {lab_pin.sym} 100 4130 0 1 {name=l5028 lab=sxm}
T {equal to RF1} 140 4080 0 0 0.15 0.15 {}
C {res.sym} 620 4100 0 0 {name=RT3 value=\{200k*rscale\} m=1}
C {lab_pin.sym} 620 4070 0 1 {name=l5029 lab=t3}
C {lab_pin.sym} 620 4130 0 1 {name=l5030 lab=vss}
T {OTA3 tail, about 0.7 uA} 660 4080 0 0 0.15 0.15 {}
C {nfet.sym} 1140 4100 0 0 {name=NC1a model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1160 4070 0 1 {name=l5031 lab=oc}
C {lab_pin.sym} 1160 4130 0 1 {name=l5032 lab=k1}
C {lab_pin.sym} 1160 4100 0 1 {name=l5033 lab=vss}
C {lab_pin.sym} 1120 4100 0 0 {name=l5034 lab=sxm}
T {OTA3 pair, diode side: three slvt devices in series (a 3L device) for output resistance: gain about 35: g moves 0.8 mV from code 32 to 64 and 1.8 mV to 127 (op, ff 125 C)} 1250 4080 0 0 0.15 0.15 {}
C {nfet.sym} 1660 4100 0 0 {name=NC1b model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1680 4070 0 1 {name=l5035 lab=k1}
C {lab_pin.sym} 1680 4130 0 1 {name=l5036 lab=k2}
C {lab_pin.sym} 1680 4100 0 1 {name=l5037 lab=vss}
C {lab_pin.sym} 1640 4100 0 0 {name=l5038 lab=sxm}
T {NC1: stacked device 2 of 3} 1770 4080 0 0 0.15 0.15 {}
C {nfet.sym} 100 4300 0 0 {name=NC1c model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 120 4270 0 1 {name=l5039 lab=k2}
C {lab_pin.sym} 120 4330 0 1 {name=l5040 lab=t3}
C {lab_pin.sym} 120 4300 0 1 {name=l5041 lab=vss}
C {lab_pin.sym} 80 4300 0 0 {name=l5042 lab=sxm}
T {NC1: stacked device 3 of 3} 210 4280 0 0 0.15 0.15 {}
C {nfet.sym} 620 4300 0 0 {name=NC2a model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 640 4270 0 1 {name=l5043 lab=vcas}
C {lab_pin.sym} 640 4330 0 1 {name=l5044 lab=k3}
C {lab_pin.sym} 640 4300 0 1 {name=l5045 lab=vss}
C {lab_pin.sym} 600 4300 0 0 {name=l5046 lab=sg}
T {OTA3 pair, output side: vcas falls while g > xm} 730 4280 0 0 0.15 0.15 {}
C {nfet.sym} 1140 4300 0 0 {name=NC2b model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1160 4270 0 1 {name=l5047 lab=k3}
C {lab_pin.sym} 1160 4330 0 1 {name=l5048 lab=k4}
C {lab_pin.sym} 1160 4300 0 1 {name=l5049 lab=vss}
C {lab_pin.sym} 1120 4300 0 0 {name=l5050 lab=sg}
T {NC2: stacked device 2 of 3} 1250 4280 0 0 0.15 0.15 {}
C {nfet.sym} 1660 4300 0 0 {name=NC2c model=nmos_slvt nfin=2 m=1}
C {lab_pin.sym} 1680 4270 0 1 {name=l5051 lab=k4}
C {lab_pin.sym} 1680 4330 0 1 {name=l5052 lab=t3}
C {lab_pin.sym} 1680 4300 0 1 {name=l5053 lab=vss}
C {lab_pin.sym} 1640 4300 0 0 {name=l5054 lab=sg}
T {NC2: stacked device 3 of 3} 1770 4280 0 0 0.15 0.15 {}
C {pfet.sym} 100 4500 0 0 {name=NC3a model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 120 4470 0 1 {name=l5055 lab=k5}
C {lab_pin.sym} 120 4530 0 1 {name=l5056 lab=oc}
C {lab_pin.sym} 120 4500 0 1 {name=l5057 lab=vdd}
C {lab_pin.sym} 80 4500 0 0 {name=l5058 lab=oc}
T {OTA3 mirror diode, three in series as the pair} 210 4480 0 0 0.15 0.15 {}
C {pfet.sym} 620 4500 0 0 {name=NC3b model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 640 4470 0 1 {name=l5059 lab=k6}
C {lab_pin.sym} 640 4530 0 1 {name=l5060 lab=k5}
C {lab_pin.sym} 640 4500 0 1 {name=l5061 lab=vdd}
C {lab_pin.sym} 600 4500 0 0 {name=l5062 lab=oc}
T {NC3: stacked device 2 of 3} 730 4480 0 0 0.15 0.15 {}
C {pfet.sym} 1140 4500 0 0 {name=NC3c model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1160 4470 0 1 {name=l5063 lab=vdd}
C {lab_pin.sym} 1160 4530 0 1 {name=l5064 lab=k6}
C {lab_pin.sym} 1160 4500 0 1 {name=l5065 lab=vdd}
C {lab_pin.sym} 1120 4500 0 0 {name=l5066 lab=oc}
T {NC3: stacked device 3 of 3} 1250 4480 0 0 0.15 0.15 {}
C {pfet.sym} 1660 4500 0 0 {name=NC4a model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 1680 4470 0 1 {name=l5067 lab=k7}
C {lab_pin.sym} 1680 4530 0 1 {name=l5068 lab=vcas}
C {lab_pin.sym} 1680 4500 0 1 {name=l5069 lab=vdd}
C {lab_pin.sym} 1640 4500 0 0 {name=l5070 lab=oc}
T {OTA3 mirror output} 1770 4480 0 0 0.15 0.15 {}
C {pfet.sym} 100 4700 0 0 {name=NC4b model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 120 4670 0 1 {name=l5071 lab=k8}
C {lab_pin.sym} 120 4730 0 1 {name=l5072 lab=k7}
C {lab_pin.sym} 120 4700 0 1 {name=l5073 lab=vdd}
C {lab_pin.sym} 80 4700 0 0 {name=l5074 lab=oc}
T {NC4: stacked device 2 of 3} 210 4680 0 0 0.15 0.15 {}
C {pfet.sym} 620 4700 0 0 {name=NC4c model=pmos_lvt nfin=2 m=1}
C {lab_pin.sym} 640 4670 0 1 {name=l5075 lab=vdd}
C {lab_pin.sym} 640 4730 0 1 {name=l5076 lab=k8}
C {lab_pin.sym} 640 4700 0 1 {name=l5077 lab=vdd}
C {lab_pin.sym} 600 4700 0 0 {name=l5078 lab=oc}
T {NC4: stacked device 3 of 3} 730 4680 0 0 0.15 0.15 {}
T {wire load of the cascode's nets, 0.15 fF each} 100 5110 0 0 0.2 0.2 {}
C {capa.sym} 100 5200 0 0 {name=CW33 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 5170 0 1 {name=l5079 lab=xm}
C {lab_pin.sym} 100 5230 0 1 {name=l5080 lab=vss}
C {capa.sym} 220 5200 0 0 {name=CW34 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 5170 0 1 {name=l5081 lab=vcb}
C {lab_pin.sym} 220 5230 0 1 {name=l5082 lab=vss}
C {capa.sym} 340 5200 0 0 {name=CW35 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 5170 0 1 {name=l5083 lab=g}
C {lab_pin.sym} 340 5230 0 1 {name=l5084 lab=vss}
C {capa.sym} 460 5200 0 0 {name=CW36 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 460 5170 0 1 {name=l5085 lab=vcas}
C {lab_pin.sym} 460 5230 0 1 {name=l5086 lab=vss}
C {capa.sym} 580 5200 0 0 {name=CW37 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 580 5170 0 1 {name=l5087 lab=sg}
C {lab_pin.sym} 580 5230 0 1 {name=l5088 lab=vss}
C {capa.sym} 700 5200 0 0 {name=CW38 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 700 5170 0 1 {name=l5089 lab=sxm}
C {lab_pin.sym} 700 5230 0 1 {name=l5090 lab=vss}
C {capa.sym} 820 5200 0 0 {name=CW39 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 820 5170 0 1 {name=l5091 lab=t3}
C {lab_pin.sym} 820 5230 0 1 {name=l5092 lab=vss}
C {capa.sym} 940 5200 0 0 {name=CW40 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 940 5170 0 1 {name=l5093 lab=oc}
C {lab_pin.sym} 940 5230 0 1 {name=l5094 lab=vss}
C {capa.sym} 1060 5200 0 0 {name=CW41 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1060 5170 0 1 {name=l5095 lab=k1}
C {lab_pin.sym} 1060 5230 0 1 {name=l5096 lab=vss}
C {capa.sym} 1180 5200 0 0 {name=CW42 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1180 5170 0 1 {name=l5097 lab=k2}
C {lab_pin.sym} 1180 5230 0 1 {name=l5098 lab=vss}
C {capa.sym} 1300 5200 0 0 {name=CW43 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1300 5170 0 1 {name=l5099 lab=k3}
C {lab_pin.sym} 1300 5230 0 1 {name=l5100 lab=vss}
C {capa.sym} 1420 5200 0 0 {name=CW44 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1420 5170 0 1 {name=l5101 lab=k4}
C {lab_pin.sym} 1420 5230 0 1 {name=l5102 lab=vss}
C {capa.sym} 100 5320 0 0 {name=CW45 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 5290 0 1 {name=l5103 lab=k5}
C {lab_pin.sym} 100 5350 0 1 {name=l5104 lab=vss}
C {capa.sym} 220 5320 0 0 {name=CW46 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 5290 0 1 {name=l5105 lab=k6}
C {lab_pin.sym} 220 5350 0 1 {name=l5106 lab=vss}
C {capa.sym} 340 5320 0 0 {name=CW47 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 5290 0 1 {name=l5107 lab=k7}
C {lab_pin.sym} 340 5350 0 1 {name=l5108 lab=vss}
C {capa.sym} 460 5320 0 0 {name=CW48 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 460 5290 0 1 {name=l5109 lab=k8}
C {lab_pin.sym} 460 5350 0 1 {name=l5110 lab=vss}
