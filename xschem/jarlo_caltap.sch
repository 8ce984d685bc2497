v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_caltap: calibration tap. One tap node t from a string that the select bits reconfigure:
top = RT0 + RT1 (RT1 shorted by sel1), bottom = RB0 + RB1 (RB1 shorted unless sel0): t = 0.35, 0.50, 0.65 VDD at sel 1, 2, 3.
The string is cut from VDD at sel 0 and rests at vss through its resistors (no node floats). t reaches vcp and vc2 through a
T-switch per polarity: an inner switch, a middle node clamped off-state (NMOS side to vdd, PMOS side to vss) so that every
outer device is off with its gate reverse-biased by 0.2 V or more across the control window, and rvt outer devices.
Off leakage into vcp + vc2 is then pA per fin. 20 transistors.} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vcp}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vc2}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=sel0}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=sel1}
C {pfet.sym} 100 100 0 0 {name=NI0P model=pmos_rvt nfin=4 m=2}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l2 lab=s0b}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l4 lab=sel0}
T {sel0 inverter: drives the pass gate and the RB1 short} 210 80 0 0 0.15 0.15 {}
C {nfet.sym} 620 100 0 0 {name=NI0N model=nmos_rvt nfin=4 m=2}
C {lab_pin.sym} 640 70 0 1 {name=l5 lab=s0b}
C {lab_pin.sym} 640 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 640 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 600 100 0 0 {name=l8 lab=sel0}
T {sel0 inverter} 730 80 0 0 0.15 0.15 {}
C {pfet.sym} 1140 100 0 0 {name=NI1P model=pmos_rvt nfin=4 m=6}
C {lab_pin.sym} 1160 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1160 130 0 1 {name=l10 lab=s1b}
C {lab_pin.sym} 1160 100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1120 100 0 0 {name=l12 lab=sel1}
T {sel1 inverter: drives off through the pass gate and the RT1 short} 1250 80 0 0 0.15 0.15 {}
C {nfet.sym} 1660 100 0 0 {name=NI1N model=nmos_rvt nfin=4 m=6}
C {lab_pin.sym} 1680 70 0 1 {name=l13 lab=s1b}
C {lab_pin.sym} 1680 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1680 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1640 100 0 0 {name=l16 lab=sel1}
T {sel1 inverter} 1770 80 0 0 0.15 0.15 {}
C {nfet.sym} 100 300 0 0 {name=NOD model=nmos_rvt nfin=4 m=8}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=off}
C {lab_pin.sym} 120 330 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 80 300 0 0 {name=l20 lab=sel0}
T {off = sel0 ? 0 : s1b (= NOR): pulls off low at sel 1, 3; no series stack, so no node floats} 210 280 0 0 0.15 0.15 {}
C {nfet.sym} 620 300 0 0 {name=NTGN model=nmos_rvt nfin=4 m=8}
C {lab_pin.sym} 640 270 0 1 {name=l21 lab=off}
C {lab_pin.sym} 640 330 0 1 {name=l22 lab=s1b}
C {lab_pin.sym} 640 300 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 600 300 0 0 {name=l24 lab=s0b}
T {passes s1b to off at sel0 = 0 (NMOS half)} 730 280 0 0 0.15 0.15 {}
C {pfet.sym} 1140 300 0 0 {name=NTGP model=pmos_rvt nfin=4 m=8}
C {lab_pin.sym} 1160 270 0 1 {name=l25 lab=s1b}
C {lab_pin.sym} 1160 330 0 1 {name=l26 lab=off}
C {lab_pin.sym} 1160 300 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1120 300 0 0 {name=l28 lab=sel0}
T {passes s1b to off at sel0 = 0 (PMOS half); off drives about 1400 PMOS fins} 1250 280 0 0 0.15 0.15 {}
C {pfet.sym} 1660 300 0 0 {name=NONP model=pmos_rvt nfin=4 m=4}
C {lab_pin.sym} 1680 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1680 330 0 1 {name=l30 lab=on}
C {lab_pin.sym} 1680 300 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1640 300 0 0 {name=l32 lab=off}
T {on = NOT off: drives about 450 NMOS fins in 0.3 ns} 1770 280 0 0 0.15 0.15 {}
C {nfet.sym} 100 500 0 0 {name=NONN model=nmos_rvt nfin=4 m=4}
C {lab_pin.sym} 120 470 0 1 {name=l33 lab=on}
C {lab_pin.sym} 120 530 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 80 500 0 0 {name=l36 lab=off}
T {on inverter} 210 480 0 0 0.15 0.15 {}
C {pfet.sym} 620 500 0 0 {name=NH model=pmos_lvt nfin=4 m=768}
C {lab_pin.sym} 640 470 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 640 530 0 1 {name=l38 lab=st}
C {lab_pin.sym} 640 500 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 600 500 0 0 {name=l40 lab=off}
T {string header: cut from vdd at sel 0; 3072 fins: 2.3 ohm at tt, folded into RT0 (fit at tt)} 730 480 0 0 0.15 0.15 {}
C {pfet.sym} 1140 500 0 0 {name=NS1 model=pmos_lvt nfin=4 m=512}
C {lab_pin.sym} 1160 470 0 1 {name=l41 lab=st}
C {lab_pin.sym} 1160 530 0 1 {name=l42 lab=n1}
C {lab_pin.sym} 1160 500 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1120 500 0 0 {name=l44 lab=s1b}
T {shorts RT1 at sel 2, 3: source near vdd, full VSG, 3.2 ohm at tt: its drift over corners is the tap error, so it is big} 1250 480 0 0 0.15 0.15 {}
C {nfet.sym} 1660 500 0 0 {name=NS0 model=nmos_lvt nfin=4 m=384}
C {lab_pin.sym} 1680 470 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 1680 530 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1680 500 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1640 500 0 0 {name=l48 lab=s0b}
T {shorts RB1 at sel 0, 2: source at vss, full VGS, 3.1 ohm at tt} 1770 480 0 0 0.15 0.15 {}
C {res.sym} 100 700 0 0 {name=RT1 value=\{256.4*rscale\} m=1}
C {lab_pin.sym} 100 670 0 1 {name=l49 lab=st}
C {lab_pin.sym} 100 730 0 1 {name=l50 lab=n1}
T {upper top arm: in only at sel 1 (t = 0.35 VDD)} 140 680 0 0 0.15 0.15 {}
C {res.sym} 620 700 0 0 {name=RT0 value=\{97.5*rscale\} m=1}
C {lab_pin.sym} 620 670 0 1 {name=l51 lab=n1}
C {lab_pin.sym} 620 730 0 1 {name=l52 lab=t}
T {top arm; with RB0 sets t = VDD/2 at sel 2 (header and shorts folded in)} 660 680 0 0 0.15 0.15 {}
C {res.sym} 1140 700 0 0 {name=RB0 value=\{100*rscale\} m=1}
C {lab_pin.sym} 1140 670 0 1 {name=l53 lab=t}
C {lab_pin.sym} 1140 730 0 1 {name=l54 lab=n2}
T {bottom arm; also rests t at vss at sel 0} 1180 680 0 0 0.15 0.15 {}
C {res.sym} 1660 700 0 0 {name=RB1 value=\{91.8*rscale\} m=1}
C {lab_pin.sym} 1660 670 0 1 {name=l55 lab=n2}
C {lab_pin.sym} 1660 730 0 1 {name=l56 lab=vss}
T {lower bottom arm: in at sel 1, 3; source resistance at sel 1 about 120 ohm} 1700 680 0 0 0.15 0.15 {}
C {nfet.sym} 100 900 0 0 {name=NNI model=nmos_lvt nfin=4 m=32}
C {lab_pin.sym} 120 870 0 1 {name=l57 lab=mn}
C {lab_pin.sym} 120 930 0 1 {name=l58 lab=t}
C {lab_pin.sym} 120 900 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 80 900 0 0 {name=l60 lab=on}
T {inner NMOS switch: lvt, its leakage only loads the clamp; strong at V_A} 210 880 0 0 0.15 0.15 {}
C {pfet.sym} 620 900 0 0 {name=NPI model=pmos_lvt nfin=4 m=64}
C {lab_pin.sym} 640 870 0 1 {name=l61 lab=t}
C {lab_pin.sym} 640 930 0 1 {name=l62 lab=mp}
C {lab_pin.sym} 640 900 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 600 900 0 0 {name=l64 lab=off}
T {inner PMOS switch: lvt, strong at V_B} 730 880 0 0 0.15 0.15 {}
C {pfet.sym} 1140 900 0 0 {name=NKN model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1160 870 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1160 930 0 1 {name=l66 lab=mn}
C {lab_pin.sym} 1160 900 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1120 900 0 0 {name=l68 lab=on}
T {clamp: holds mn at vdd when off, so the outer NMOS sees VGS = -vcp} 1250 880 0 0 0.15 0.15 {}
C {nfet.sym} 1660 900 0 0 {name=NKP model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1680 870 0 1 {name=l69 lab=mp}
C {lab_pin.sym} 1680 930 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1680 900 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1640 900 0 0 {name=l72 lab=off}
T {clamp: holds mp at vss when off, so the outer PMOS sees VSG = vcp - VDD} 1770 880 0 0 0.15 0.15 {}
C {nfet.sym} 100 1100 0 0 {name=NNC2 model=nmos_rvt nfin=4 m=48}
C {lab_pin.sym} 120 1070 0 1 {name=l73 lab=vc2}
C {lab_pin.sym} 120 1130 0 1 {name=l74 lab=mn}
C {lab_pin.sym} 120 1100 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 80 1100 0 0 {name=l76 lab=on}
T {outer NMOS to vc2 (C2): rvt for a pA off current under reverse VGS; sized for C2 to 1 % in 32 ns} 210 1080 0 0 0.15 0.15 {}
C {pfet.sym} 620 1100 0 0 {name=NPC2 model=pmos_rvt nfin=4 m=80}
C {lab_pin.sym} 640 1070 0 1 {name=l77 lab=mp}
C {lab_pin.sym} 640 1130 0 1 {name=l78 lab=vc2}
C {lab_pin.sym} 640 1100 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 600 1100 0 0 {name=l80 lab=off}
T {outer PMOS to vc2: rvt; PMOS is weaker and carries V_B alone} 730 1080 0 0 0.15 0.15 {}
C {nfet.sym} 1140 1100 0 0 {name=NNC1 model=nmos_rvt nfin=4 m=6}
C {lab_pin.sym} 1160 1070 0 1 {name=l81 lab=vcp}
C {lab_pin.sym} 1160 1130 0 1 {name=l82 lab=mn}
C {lab_pin.sym} 1160 1100 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1120 1100 0 0 {name=l84 lab=on}
T {outer NMOS to vcp: C1 + C3 are 1/50 of C2, an eighth of the vc2 switch} 1250 1080 0 0 0.15 0.15 {}
C {pfet.sym} 1660 1100 0 0 {name=NPC1 model=pmos_rvt nfin=4 m=10}
C {lab_pin.sym} 1680 1070 0 1 {name=l85 lab=mp}
C {lab_pin.sym} 1680 1130 0 1 {name=l86 lab=vcp}
C {lab_pin.sym} 1680 1100 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1640 1100 0 0 {name=l88 lab=off}
T {outer PMOS to vcp} 1770 1080 0 0 0.15 0.15 {}
T {wire load of every local net, 0.15 fF each} 100 1310 0 0 0.2 0.2 {}
C {capa.sym} 100 1400 0 0 {name=CW1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 1370 0 1 {name=l89 lab=s0b}
C {lab_pin.sym} 100 1430 0 1 {name=l90 lab=vss}
C {capa.sym} 220 1400 0 0 {name=CW2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 1370 0 1 {name=l91 lab=s1b}
C {lab_pin.sym} 220 1430 0 1 {name=l92 lab=vss}
C {capa.sym} 340 1400 0 0 {name=CW3 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 1370 0 1 {name=l93 lab=on}
C {lab_pin.sym} 340 1430 0 1 {name=l94 lab=vss}
C {capa.sym} 460 1400 0 0 {name=CW4 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 460 1370 0 1 {name=l95 lab=off}
C {lab_pin.sym} 460 1430 0 1 {name=l96 lab=vss}
C {capa.sym} 580 1400 0 0 {name=CW5 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 580 1370 0 1 {name=l97 lab=st}
C {lab_pin.sym} 580 1430 0 1 {name=l98 lab=vss}
C {capa.sym} 700 1400 0 0 {name=CW6 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 700 1370 0 1 {name=l99 lab=n1}
C {lab_pin.sym} 700 1430 0 1 {name=l100 lab=vss}
C {capa.sym} 820 1400 0 0 {name=CW7 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 820 1370 0 1 {name=l101 lab=t}
C {lab_pin.sym} 820 1430 0 1 {name=l102 lab=vss}
C {capa.sym} 940 1400 0 0 {name=CW8 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 940 1370 0 1 {name=l103 lab=n2}
C {lab_pin.sym} 940 1430 0 1 {name=l104 lab=vss}
C {capa.sym} 1060 1400 0 0 {name=CW9 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1060 1370 0 1 {name=l105 lab=mn}
C {lab_pin.sym} 1060 1430 0 1 {name=l106 lab=vss}
C {capa.sym} 1180 1400 0 0 {name=CW10 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1180 1370 0 1 {name=l107 lab=mp}
C {lab_pin.sym} 1180 1430 0 1 {name=l108 lab=vss}
