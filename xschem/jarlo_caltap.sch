v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_caltap: calibration tap. A 600 ohm string (rscale) between a header and a footer that are on only while sel != 0,
taps V_A = 0.35 VDD, V_M = 0.50 VDD, V_B = 0.65 VDD; sel 1/2/3 connects A/M/B to vcp and vc2 together. The decode is in the
switches: series pairs AND the bits (A: NMOS, B: PMOS, M: both halves). Source about 300 ohm: C2 settles to 1 % in 32 ns. 24 transistors.} 0 -340 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vcp}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vc2}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=sel0}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=sel1}
C {pfet.sym} 100 100 0 0 {name=NI0P model=pmos_rvt nfin=2 m=2}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l2 lab=s0b}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l4 lab=sel0}
T {sel0 inverter: drives the switch gates, static} 210 80 0 0 0.15 0.15 {}
C {nfet.sym} 620 100 0 0 {name=NI0N model=nmos_rvt nfin=2 m=2}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=s0b}
C {lab_pin.sym} 640 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 640 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 600 100 0 0 {name=l8 lab=sel0}
T {sel0 inverter} 730 80 0 0 0.15 0.15 {}
C {pfet.sym} 1140 100 0 0 {name=NI1P model=pmos_rvt nfin=2 m=2}
C {lab_pin.sym} 1160 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1160 130 0 1 {name=l10 lab=s1b}
C {lab_pin.sym} 1160 100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1120 100 0 0 {name=l12 lab=sel1}
T {sel1 inverter} 1250 80 0 0 0.15 0.15 {}
C {nfet.sym} 1660 100 0 0 {name=NI1N model=nmos_rvt nfin=2 m=2}
C {lab_pin.sym} 1680 70 0 1 {name=l13 lab=s1b}
C {lab_pin.sym} 1680 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1680 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1640 100 0 0 {name=l16 lab=sel1}
T {sel1 inverter} 1770 80 0 0 0.15 0.15 {}
C {pfet.sym} 100 300 0 0 {name=NH0 model=pmos_lvt nfin=4 m=128}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 120 330 0 1 {name=l18 lab=top}
C {lab_pin.sym} 120 300 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 80 300 0 0 {name=l20 lab=s0b}
T {string header, on with sel0: 1 mA through a few ohms} 210 280 0 0 0.15 0.15 {}
C {pfet.sym} 620 300 0 0 {name=NH1 model=pmos_lvt nfin=4 m=128}
C {lab_pin.sym} 640 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 640 330 0 1 {name=l22 lab=top}
C {lab_pin.sym} 640 300 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 600 300 0 0 {name=l24 lab=s1b}
T {string header, on with sel1 (parallel: OR of the bits)} 730 280 0 0 0.15 0.15 {}
C {nfet.sym} 1140 300 0 0 {name=NF0 model=nmos_lvt nfin=4 m=96}
C {lab_pin.sym} 1160 270 0 1 {name=l25 lab=bot}
C {lab_pin.sym} 1160 330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1160 300 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1120 300 0 0 {name=l28 lab=sel0}
T {string footer, on with sel0; with the header off too, the string floats when sel = 0 (no leakage path)} 1250 280 0 0 0.15 0.15 {}
C {nfet.sym} 1660 300 0 0 {name=NF1 model=nmos_lvt nfin=4 m=96}
C {lab_pin.sym} 1680 270 0 1 {name=l29 lab=bot}
C {lab_pin.sym} 1680 330 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1680 300 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1640 300 0 0 {name=l32 lab=sel1}
T {string footer, on with sel1} 1770 280 0 0 0.15 0.15 {}
C {res.sym} 100 500 0 0 {name=RT value=\{210*rscale\} m=1}
C {lab_pin.sym} 100 470 0 1 {name=l33 lab=top}
C {lab_pin.sym} 100 530 0 1 {name=l34 lab=tb}
T {0.35 of the 600 ohm string: V_B = 0.65 VDD; R_th at M = 150 ohm} 140 480 0 0 0.15 0.15 {}
C {res.sym} 620 500 0 0 {name=RBM value=\{90*rscale\} m=1}
C {lab_pin.sym} 620 470 0 1 {name=l35 lab=tb}
C {lab_pin.sym} 620 530 0 1 {name=l36 lab=tm}
T {0.15 of the string: V_M = 0.50 VDD} 660 480 0 0 0.15 0.15 {}
C {res.sym} 1140 500 0 0 {name=RMA value=\{90*rscale\} m=1}
C {lab_pin.sym} 1140 470 0 1 {name=l37 lab=tm}
C {lab_pin.sym} 1140 530 0 1 {name=l38 lab=ta}
T {0.15 of the string} 1180 480 0 0 0.15 0.15 {}
C {res.sym} 1660 500 0 0 {name=RB value=\{210*rscale\} m=1}
C {lab_pin.sym} 1660 470 0 1 {name=l39 lab=ta}
C {lab_pin.sym} 1660 530 0 1 {name=l40 lab=bot}
T {0.35 of the string: V_A = 0.35 VDD} 1700 480 0 0 0.15 0.15 {}
C {nfet.sym} 100 700 0 0 {name=NAC1 model=nmos_slvt nfin=4 m=64}
C {lab_pin.sym} 120 670 0 1 {name=l41 lab=vcp}
C {lab_pin.sym} 120 730 0 1 {name=l42 lab=ja1}
C {lab_pin.sym} 120 700 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 80 700 0 0 {name=l44 lab=sel0}
T {A to vcp: NMOS series pair = sel0 AND NOT sel1; 256 fins each for under 100 ohm at ss} 210 680 0 0 0.15 0.15 {}
C {nfet.sym} 620 700 0 0 {name=NAC2 model=nmos_slvt nfin=4 m=64}
C {lab_pin.sym} 640 670 0 1 {name=l45 lab=ja1}
C {lab_pin.sym} 640 730 0 1 {name=l46 lab=ta}
C {lab_pin.sym} 640 700 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 600 700 0 0 {name=l48 lab=s1b}
T {A to vcp, second of the pair} 730 680 0 0 0.15 0.15 {}
C {nfet.sym} 1140 700 0 0 {name=NAD1 model=nmos_slvt nfin=4 m=64}
C {lab_pin.sym} 1160 670 0 1 {name=l49 lab=vc2}
C {lab_pin.sym} 1160 730 0 1 {name=l50 lab=ja2}
C {lab_pin.sym} 1160 700 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1120 700 0 0 {name=l52 lab=sel0}
T {A to vc2 (C2's plate), as NAC1} 1250 680 0 0 0.15 0.15 {}
C {nfet.sym} 1660 700 0 0 {name=NAD2 model=nmos_slvt nfin=4 m=64}
C {lab_pin.sym} 1680 670 0 1 {name=l53 lab=ja2}
C {lab_pin.sym} 1680 730 0 1 {name=l54 lab=ta}
C {lab_pin.sym} 1680 700 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1640 700 0 0 {name=l56 lab=s1b}
T {A to vc2, second of the pair} 1770 680 0 0 0.15 0.15 {}
C {pfet.sym} 100 900 0 0 {name=NBC1 model=pmos_slvt nfin=4 m=64}
C {lab_pin.sym} 120 870 0 1 {name=l57 lab=jb1}
C {lab_pin.sym} 120 930 0 1 {name=l58 lab=vcp}
C {lab_pin.sym} 120 900 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 80 900 0 0 {name=l60 lab=s0b}
T {B to vcp: PMOS series pair = sel0 AND sel1; PMOS is strong at 0.65 VDD} 210 880 0 0 0.15 0.15 {}
C {pfet.sym} 620 900 0 0 {name=NBC2 model=pmos_slvt nfin=4 m=64}
C {lab_pin.sym} 640 870 0 1 {name=l61 lab=tb}
C {lab_pin.sym} 640 930 0 1 {name=l62 lab=jb1}
C {lab_pin.sym} 640 900 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 600 900 0 0 {name=l64 lab=s1b}
T {B to vcp, second of the pair} 730 880 0 0 0.15 0.15 {}
C {pfet.sym} 1140 900 0 0 {name=NBD1 model=pmos_slvt nfin=4 m=64}
C {lab_pin.sym} 1160 870 0 1 {name=l65 lab=jb2}
C {lab_pin.sym} 1160 930 0 1 {name=l66 lab=vc2}
C {lab_pin.sym} 1160 900 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1120 900 0 0 {name=l68 lab=s0b}
T {B to vc2} 1250 880 0 0 0.15 0.15 {}
C {pfet.sym} 1660 900 0 0 {name=NBD2 model=pmos_slvt nfin=4 m=64}
C {lab_pin.sym} 1680 870 0 1 {name=l69 lab=tb}
C {lab_pin.sym} 1680 930 0 1 {name=l70 lab=jb2}
C {lab_pin.sym} 1680 900 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1640 900 0 0 {name=l72 lab=s1b}
T {B to vc2, second of the pair} 1770 880 0 0 0.15 0.15 {}
C {nfet.sym} 100 1100 0 0 {name=NMCN1 model=nmos_slvt nfin=4 m=64}
C {lab_pin.sym} 120 1070 0 1 {name=l73 lab=vcp}
C {lab_pin.sym} 120 1130 0 1 {name=l74 lab=jm1}
C {lab_pin.sym} 120 1100 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 80 1100 0 0 {name=l76 lab=sel1}
T {M to vcp, NMOS half of the gate: sel1 AND NOT sel0; mid-rail needs both halves} 210 1080 0 0 0.15 0.15 {}
C {nfet.sym} 620 1100 0 0 {name=NMCN2 model=nmos_slvt nfin=4 m=64}
C {lab_pin.sym} 640 1070 0 1 {name=l77 lab=jm1}
C {lab_pin.sym} 640 1130 0 1 {name=l78 lab=tm}
C {lab_pin.sym} 640 1100 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 600 1100 0 0 {name=l80 lab=s0b}
T {M to vcp, NMOS half, second} 730 1080 0 0 0.15 0.15 {}
C {pfet.sym} 1140 1100 0 0 {name=NMCP1 model=pmos_slvt nfin=4 m=64}
C {lab_pin.sym} 1160 1070 0 1 {name=l81 lab=jm2}
C {lab_pin.sym} 1160 1130 0 1 {name=l82 lab=vcp}
C {lab_pin.sym} 1160 1100 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1120 1100 0 0 {name=l84 lab=s1b}
T {M to vcp, PMOS half} 1250 1080 0 0 0.15 0.15 {}
C {pfet.sym} 1660 1100 0 0 {name=NMCP2 model=pmos_slvt nfin=4 m=64}
C {lab_pin.sym} 1680 1070 0 1 {name=l85 lab=tm}
C {lab_pin.sym} 1680 1130 0 1 {name=l86 lab=jm2}
C {lab_pin.sym} 1680 1100 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1640 1100 0 0 {name=l88 lab=sel0}
T {M to vcp, PMOS half, second} 1770 1080 0 0 0.15 0.15 {}
C {nfet.sym} 100 1300 0 0 {name=NMDN1 model=nmos_slvt nfin=4 m=64}
C {lab_pin.sym} 120 1270 0 1 {name=l89 lab=vc2}
C {lab_pin.sym} 120 1330 0 1 {name=l90 lab=jm3}
C {lab_pin.sym} 120 1300 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 80 1300 0 0 {name=l92 lab=sel1}
T {M to vc2, NMOS half} 210 1280 0 0 0.15 0.15 {}
C {nfet.sym} 620 1300 0 0 {name=NMDN2 model=nmos_slvt nfin=4 m=64}
C {lab_pin.sym} 640 1270 0 1 {name=l93 lab=jm3}
C {lab_pin.sym} 640 1330 0 1 {name=l94 lab=tm}
C {lab_pin.sym} 640 1300 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 600 1300 0 0 {name=l96 lab=s0b}
T {M to vc2, NMOS half, second} 730 1280 0 0 0.15 0.15 {}
C {pfet.sym} 1140 1300 0 0 {name=NMDP1 model=pmos_slvt nfin=4 m=64}
C {lab_pin.sym} 1160 1270 0 1 {name=l97 lab=jm4}
C {lab_pin.sym} 1160 1330 0 1 {name=l98 lab=vc2}
C {lab_pin.sym} 1160 1300 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1120 1300 0 0 {name=l100 lab=s1b}
T {M to vc2, PMOS half} 1250 1280 0 0 0.15 0.15 {}
C {pfet.sym} 1660 1300 0 0 {name=NMDP2 model=pmos_slvt nfin=4 m=64}
C {lab_pin.sym} 1680 1270 0 1 {name=l101 lab=tm}
C {lab_pin.sym} 1680 1330 0 1 {name=l102 lab=jm4}
C {lab_pin.sym} 1680 1300 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1640 1300 0 0 {name=l104 lab=sel0}
T {M to vc2, PMOS half, second} 1770 1280 0 0 0.15 0.15 {}
T {wire load of every local net, 0.15 fF each} 100 1510 0 0 0.2 0.2 {}
C {capa.sym} 100 1600 0 0 {name=CW1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 1570 0 1 {name=l105 lab=s0b}
C {lab_pin.sym} 100 1630 0 1 {name=l106 lab=vss}
C {capa.sym} 220 1600 0 0 {name=CW2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 1570 0 1 {name=l107 lab=s1b}
C {lab_pin.sym} 220 1630 0 1 {name=l108 lab=vss}
C {capa.sym} 340 1600 0 0 {name=CW3 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 1570 0 1 {name=l109 lab=top}
C {lab_pin.sym} 340 1630 0 1 {name=l110 lab=vss}
C {capa.sym} 460 1600 0 0 {name=CW4 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 460 1570 0 1 {name=l111 lab=tb}
C {lab_pin.sym} 460 1630 0 1 {name=l112 lab=vss}
C {capa.sym} 580 1600 0 0 {name=CW5 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 580 1570 0 1 {name=l113 lab=tm}
C {lab_pin.sym} 580 1630 0 1 {name=l114 lab=vss}
C {capa.sym} 700 1600 0 0 {name=CW6 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 700 1570 0 1 {name=l115 lab=ta}
C {lab_pin.sym} 700 1630 0 1 {name=l116 lab=vss}
C {capa.sym} 820 1600 0 0 {name=CW7 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 820 1570 0 1 {name=l117 lab=bot}
C {lab_pin.sym} 820 1630 0 1 {name=l118 lab=vss}
C {capa.sym} 940 1600 0 0 {name=CW8 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 940 1570 0 1 {name=l119 lab=ja1}
C {lab_pin.sym} 940 1630 0 1 {name=l120 lab=vss}
C {capa.sym} 1060 1600 0 0 {name=CW9 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1060 1570 0 1 {name=l121 lab=ja2}
C {lab_pin.sym} 1060 1630 0 1 {name=l122 lab=vss}
C {capa.sym} 1180 1600 0 0 {name=CW10 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1180 1570 0 1 {name=l123 lab=jb1}
C {lab_pin.sym} 1180 1630 0 1 {name=l124 lab=vss}
C {capa.sym} 100 1720 0 0 {name=CW11 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 1690 0 1 {name=l125 lab=jb2}
C {lab_pin.sym} 100 1750 0 1 {name=l126 lab=vss}
C {capa.sym} 220 1720 0 0 {name=CW12 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 1690 0 1 {name=l127 lab=jm1}
C {lab_pin.sym} 220 1750 0 1 {name=l128 lab=vss}
C {capa.sym} 340 1720 0 0 {name=CW13 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 1690 0 1 {name=l129 lab=jm2}
C {lab_pin.sym} 340 1750 0 1 {name=l130 lab=vss}
C {capa.sym} 460 1720 0 0 {name=CW14 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 460 1690 0 1 {name=l131 lab=jm3}
C {lab_pin.sym} 460 1750 0 1 {name=l132 lab=vss}
C {capa.sym} 580 1720 0 0 {name=CW15 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 580 1690 0 1 {name=l133 lab=jm4}
C {lab_pin.sym} 580 1750 0 1 {name=l134 lab=vss}
