v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_divcnt: program and swallow counter of the pulse-swallow divider, clocked by the prescaler output ckp. Program counter: two TSPC bits (A,B), 11 -> 01 -> 00 -> 10 for P = 4 (p2 high), 11 -> 00 -> 10 for P = 3. Swallow: mc low (divide by 5) in S of the P states: S=1 state 10, S=2 B=0, S=3 A or B=0. fdiv = (AB = 11) retimed on ckp falling.} 0 -400 0 0 0.3 0.3 {}
T {rst: ckp is low in reset (prescaler parked), so the counter outputs float and one NMOS each parks them in 11;} 0 -330 0 0 0.2 0.2 {}
T {the fdiv flop is held low by N50. The first fdiv edge comes N-1 ck after the first ck edge that sees rst low.} 0 -305 0 0 0.2 0.2 {}
T {p0 and p1 are not needed: P is 3 (011) or 4 (100), told apart by p2.} 0 -280 0 0 0.2 0.2 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=ckp}
C {iopin.sym} -200 -170 0 0 {name=p4 lab=rst}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=p2}
C {iopin.sym} -200 -110 0 0 {name=p6 lab=s0}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=s1}
C {iopin.sym} -200 -50 0 0 {name=p8 lab=mc}
C {iopin.sym} -200 -20 0 0 {name=p9 lab=fdiv}
C {pfet.sym} 100 100 0 0 {name=N1 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=bb}
C {lab_pin.sym} 120 70 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l4 lab=xaa}
T {A stage 1 pull-up (data); the counter runs at ck/4, one fin is enough} 170 140 0 0 0.15 0.15 {}
C {pfet.sym} 520 100 0 0 {name=N2 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 500 100 0 0 {name=l5 lab=ckp}
C {lab_pin.sym} 540 70 0 1 {name=l6 lab=xaa}
C {lab_pin.sym} 540 100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 540 130 0 1 {name=l8 lab=xa}
T {A stage 1 clocked pull-up} 590 140 0 0 0.15 0.15 {}
C {nfet.sym} 940 100 0 0 {name=N3 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 920 100 0 0 {name=l9 lab=bb}
C {lab_pin.sym} 960 70 0 1 {name=l10 lab=xa}
C {lab_pin.sym} 960 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 960 130 0 1 {name=l12 lab=vss}
T {A stage 1 pull-down} 1010 140 0 0 0.15 0.15 {}
C {pfet.sym} 1360 100 0 0 {name=N4 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1340 100 0 0 {name=l13 lab=ckp}
C {lab_pin.sym} 1380 70 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1380 100 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1380 130 0 1 {name=l16 lab=ya}
T {A stage 2 precharge} 1430 140 0 0 0.15 0.15 {}
C {nfet.sym} 1780 100 0 0 {name=N5 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1760 100 0 0 {name=l17 lab=xa}
C {lab_pin.sym} 1800 70 0 1 {name=l18 lab=ya}
C {lab_pin.sym} 1800 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1800 130 0 1 {name=l20 lab=yaa}
T {A stage 2 evaluate} 1850 140 0 0 0.15 0.15 {}
C {nfet.sym} 2200 100 0 0 {name=N6 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 100 0 0 {name=l21 lab=ckp}
C {lab_pin.sym} 2220 70 0 1 {name=l22 lab=yaa}
C {lab_pin.sym} 2220 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2220 130 0 1 {name=l24 lab=vss}
T {A stage 2 clock foot} 2270 140 0 0 0.15 0.15 {}
C {pfet.sym} 100 300 0 0 {name=N7 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 80 300 0 0 {name=l25 lab=ya}
C {lab_pin.sym} 120 270 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 120 300 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 120 330 0 1 {name=l28 lab=ab}
T {A stage 3 pull-up} 170 340 0 0 0.15 0.15 {}
C {nfet.sym} 520 300 0 0 {name=N8 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 500 300 0 0 {name=l29 lab=ckp}
C {lab_pin.sym} 540 270 0 1 {name=l30 lab=ab}
C {lab_pin.sym} 540 300 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 330 0 1 {name=l32 lab=aba}
T {A stage 3 clocked foot} 590 340 0 0 0.15 0.15 {}
C {nfet.sym} 940 300 0 0 {name=N9 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 920 300 0 0 {name=l33 lab=ya}
C {lab_pin.sym} 960 270 0 1 {name=l34 lab=aba}
C {lab_pin.sym} 960 300 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 960 330 0 1 {name=l36 lab=vss}
T {A stage 3 pull-down} 1010 340 0 0 0.15 0.15 {}
C {nfet.sym} 1360 300 0 0 {name=N10 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1340 300 0 0 {name=l37 lab=rst}
C {lab_pin.sym} 1380 270 0 1 {name=l38 lab=ab}
C {lab_pin.sym} 1380 300 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1380 330 0 1 {name=l40 lab=vss}
T {A reset: ckp is low in reset, so ab floats and this pulls it low (state A=1)} 1430 340 0 0 0.15 0.15 {}
C {pfet.sym} 1780 300 0 0 {name=N11 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1760 300 0 0 {name=l41 lab=a}
C {lab_pin.sym} 1800 270 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1800 300 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1800 330 0 1 {name=l44 lab=xbz}
T {B stage 1 pull-up a, parallel with (bb, p2)} 1850 340 0 0 0.15 0.15 {}
C {pfet.sym} 2200 300 0 0 {name=N12 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 300 0 0 {name=l45 lab=bb}
C {lab_pin.sym} 2220 270 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 2220 300 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2220 330 0 1 {name=l48 lab=xbk}
T {B pull-up bb} 2270 340 0 0 0.15 0.15 {}
C {pfet.sym} 100 500 0 0 {name=N13 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 80 500 0 0 {name=l49 lab=p2}
C {lab_pin.sym} 120 470 0 1 {name=l50 lab=xbk}
C {lab_pin.sym} 120 500 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 530 0 1 {name=l52 lab=xbz}
T {B pull-up p2: with p2 low (P = 3) state 11 goes to 00} 170 540 0 0 0.15 0.15 {}
C {pfet.sym} 520 500 0 0 {name=N14 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 500 500 0 0 {name=l53 lab=ckp}
C {lab_pin.sym} 540 470 0 1 {name=l54 lab=xbz}
C {lab_pin.sym} 540 500 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 540 530 0 1 {name=l56 lab=xb}
T {B stage 1 clocked pull-up} 590 540 0 0 0.15 0.15 {}
C {nfet.sym} 940 500 0 0 {name=N15 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 920 500 0 0 {name=l57 lab=a}
C {lab_pin.sym} 960 470 0 1 {name=l58 lab=xbr}
C {lab_pin.sym} 960 500 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 960 530 0 1 {name=l60 lab=vss}
T {B pull-down a} 1010 540 0 0 0.15 0.15 {}
C {nfet.sym} 1360 500 0 0 {name=N16 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1340 500 0 0 {name=l61 lab=bb}
C {lab_pin.sym} 1380 470 0 1 {name=l62 lab=xb}
C {lab_pin.sym} 1380 500 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1380 530 0 1 {name=l64 lab=xbr}
T {B pull-down bb} 1430 540 0 0 0.15 0.15 {}
C {nfet.sym} 1780 500 0 0 {name=N17 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1760 500 0 0 {name=l65 lab=p2}
C {lab_pin.sym} 1800 470 0 1 {name=l66 lab=xb}
C {lab_pin.sym} 1800 500 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1800 530 0 1 {name=l68 lab=xbr}
T {B pull-down p2} 1850 540 0 0 0.15 0.15 {}
C {pfet.sym} 2200 500 0 0 {name=N18 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 500 0 0 {name=l69 lab=ckp}
C {lab_pin.sym} 2220 470 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 2220 500 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2220 530 0 1 {name=l72 lab=yb}
T {B stage 2 precharge} 2270 540 0 0 0.15 0.15 {}
C {nfet.sym} 100 700 0 0 {name=N19 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 80 700 0 0 {name=l73 lab=xb}
C {lab_pin.sym} 120 670 0 1 {name=l74 lab=yb}
C {lab_pin.sym} 120 700 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 120 730 0 1 {name=l76 lab=yba}
T {B stage 2 evaluate} 170 740 0 0 0.15 0.15 {}
C {nfet.sym} 520 700 0 0 {name=N20 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 500 700 0 0 {name=l77 lab=ckp}
C {lab_pin.sym} 540 670 0 1 {name=l78 lab=yba}
C {lab_pin.sym} 540 700 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 730 0 1 {name=l80 lab=vss}
T {B stage 2 clock foot} 590 740 0 0 0.15 0.15 {}
C {pfet.sym} 940 700 0 0 {name=N21 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 920 700 0 0 {name=l81 lab=yb}
C {lab_pin.sym} 960 670 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 960 700 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 960 730 0 1 {name=l84 lab=bb}
T {B stage 3 pull-up} 1010 740 0 0 0.15 0.15 {}
C {nfet.sym} 1360 700 0 0 {name=N22 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1340 700 0 0 {name=l85 lab=ckp}
C {lab_pin.sym} 1380 670 0 1 {name=l86 lab=bb}
C {lab_pin.sym} 1380 700 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1380 730 0 1 {name=l88 lab=bba}
T {B stage 3 clocked foot} 1430 740 0 0 0.15 0.15 {}
C {nfet.sym} 1780 700 0 0 {name=N23 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1760 700 0 0 {name=l89 lab=yb}
C {lab_pin.sym} 1800 670 0 1 {name=l90 lab=bba}
C {lab_pin.sym} 1800 700 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1800 730 0 1 {name=l92 lab=vss}
T {B stage 3 pull-down} 1850 740 0 0 0.15 0.15 {}
C {nfet.sym} 2200 700 0 0 {name=N24 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 700 0 0 {name=l93 lab=rst}
C {lab_pin.sym} 2220 670 0 1 {name=l94 lab=bb}
C {lab_pin.sym} 2220 700 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2220 730 0 1 {name=l96 lab=vss}
T {B reset: pulls bb low (state B=1); reset state AB = 11 is the fdiv state} 2270 740 0 0 0.15 0.15 {}
C {pfet.sym} 100 900 0 0 {name=N25 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 80 900 0 0 {name=l97 lab=ab}
C {lab_pin.sym} 120 870 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 120 900 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 120 930 0 1 {name=l100 lab=a}
T {a inverter} 170 940 0 0 0.15 0.15 {}
C {nfet.sym} 520 900 0 0 {name=N26 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 500 900 0 0 {name=l101 lab=ab}
C {lab_pin.sym} 540 870 0 1 {name=l102 lab=a}
C {lab_pin.sym} 540 900 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 540 930 0 1 {name=l104 lab=vss}
T {a inverter pull-down} 590 940 0 0 0.15 0.15 {}
C {nfet.sym} 940 900 0 0 {name=N27 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 920 900 0 0 {name=l105 lab=bb}
C {lab_pin.sym} 960 870 0 1 {name=l106 lab=mc}
C {lab_pin.sym} 960 900 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 960 930 0 1 {name=l108 lab=g1}
T {swallow pull-down bb&s1 (S = 2, 3 swallow B=0)} 1010 940 0 0 0.15 0.15 {}
C {nfet.sym} 1360 900 0 0 {name=N28 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1340 900 0 0 {name=l109 lab=s1}
C {lab_pin.sym} 1380 870 0 1 {name=l110 lab=g1}
C {lab_pin.sym} 1380 900 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1380 930 0 1 {name=l112 lab=vss}
T {swallow pull-down s1} 1430 940 0 0 0.15 0.15 {}
C {nfet.sym} 1780 900 0 0 {name=N29 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1760 900 0 0 {name=l113 lab=s0}
C {lab_pin.sym} 1800 870 0 1 {name=l114 lab=mc}
C {lab_pin.sym} 1800 900 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1800 930 0 1 {name=l116 lab=g2}
T {swallow pull-down s0&a&(bb|s1) (S = 1: state 10; S = 3: A=1)} 1850 940 0 0 0.15 0.15 {}
C {nfet.sym} 2200 900 0 0 {name=N30 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 900 0 0 {name=l117 lab=a}
C {lab_pin.sym} 2220 870 0 1 {name=l118 lab=g2}
C {lab_pin.sym} 2220 900 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2220 930 0 1 {name=l120 lab=g3}
T {swallow pull-down a} 2270 940 0 0 0.15 0.15 {}
C {nfet.sym} 100 1100 0 0 {name=N31 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 80 1100 0 0 {name=l121 lab=bb}
C {lab_pin.sym} 120 1070 0 1 {name=l122 lab=g3}
C {lab_pin.sym} 120 1100 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 120 1130 0 1 {name=l124 lab=vss}
T {swallow pull-down bb} 170 1140 0 0 0.15 0.15 {}
C {nfet.sym} 520 1100 0 0 {name=N32 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 500 1100 0 0 {name=l125 lab=s1}
C {lab_pin.sym} 540 1070 0 1 {name=l126 lab=g3}
C {lab_pin.sym} 540 1100 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 540 1130 0 1 {name=l128 lab=vss}
T {swallow pull-down s1} 590 1140 0 0 0.15 0.15 {}
C {pfet.sym} 940 1100 0 0 {name=N33 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 920 1100 0 0 {name=l129 lab=bb}
C {lab_pin.sym} 960 1070 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 960 1100 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 960 1130 0 1 {name=l132 lab=h1}
T {swallow pull-up bb (dual network); mc has 2 ck periods to settle} 1010 1140 0 0 0.15 0.15 {}
C {pfet.sym} 1360 1100 0 0 {name=N34 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1340 1100 0 0 {name=l133 lab=s1}
C {lab_pin.sym} 1380 1070 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1380 1100 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1380 1130 0 1 {name=l136 lab=h1}
T {swallow pull-up s1} 1430 1140 0 0 0.15 0.15 {}
C {pfet.sym} 1780 1100 0 0 {name=N35 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1760 1100 0 0 {name=l137 lab=s0}
C {lab_pin.sym} 1800 1070 0 1 {name=l138 lab=h1}
C {lab_pin.sym} 1800 1100 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1800 1130 0 1 {name=l140 lab=mc}
T {swallow pull-up s0} 1850 1140 0 0 0.15 0.15 {}
C {pfet.sym} 2200 1100 0 0 {name=N36 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 1100 0 0 {name=l141 lab=a}
C {lab_pin.sym} 2220 1070 0 1 {name=l142 lab=h1}
C {lab_pin.sym} 2220 1100 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2220 1130 0 1 {name=l144 lab=mc}
T {swallow pull-up a} 2270 1140 0 0 0.15 0.15 {}
C {pfet.sym} 100 1300 0 0 {name=N37 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 80 1300 0 0 {name=l145 lab=bb}
C {lab_pin.sym} 120 1270 0 1 {name=l146 lab=h1}
C {lab_pin.sym} 120 1300 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 120 1330 0 1 {name=l148 lab=h2}
T {swallow pull-up bb, series with s1} 170 1340 0 0 0.15 0.15 {}
C {pfet.sym} 520 1300 0 0 {name=N38 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 500 1300 0 0 {name=l149 lab=s1}
C {lab_pin.sym} 540 1270 0 1 {name=l150 lab=h2}
C {lab_pin.sym} 540 1300 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 540 1330 0 1 {name=l152 lab=mc}
T {swallow pull-up s1} 590 1340 0 0 0.15 0.15 {}
C {pfet.sym} 940 1300 0 0 {name=N39 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 920 1300 0 0 {name=l153 lab=ckp}
C {lab_pin.sym} 960 1270 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 960 1300 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 960 1330 0 1 {name=l156 lab=ckb}
T {ckb inverter: fdiv flop samples on the prescaler's falling edge} 1010 1340 0 0 0.15 0.15 {}
C {nfet.sym} 1360 1300 0 0 {name=N40 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1340 1300 0 0 {name=l157 lab=ckp}
C {lab_pin.sym} 1380 1270 0 1 {name=l158 lab=ckb}
C {lab_pin.sym} 1380 1300 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1380 1330 0 1 {name=l160 lab=vss}
T {ckb inverter pull-down} 1430 1340 0 0 0.15 0.15 {}
C {pfet.sym} 1780 1300 0 0 {name=N41 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1760 1300 0 0 {name=l161 lab=rst}
C {lab_pin.sym} 1800 1270 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1800 1300 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1800 1330 0 1 {name=l164 lab=rstb}
T {rstb inverter} 1850 1340 0 0 0.15 0.15 {}
C {nfet.sym} 2200 1300 0 0 {name=N42 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 1300 0 0 {name=l165 lab=rst}
C {lab_pin.sym} 2220 1270 0 1 {name=l166 lab=rstb}
C {lab_pin.sym} 2220 1300 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2220 1330 0 1 {name=l168 lab=vss}
T {rstb inverter pull-down} 2270 1340 0 0 0.15 0.15 {}
C {pfet.sym} 100 1500 0 0 {name=N43 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 80 1500 0 0 {name=l169 lab=rst}
C {lab_pin.sym} 120 1470 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 120 1500 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 120 1530 0 1 {name=l172 lab=xfa}
T {F stage 1 pull-up: 4-high stack, nfin 2} 170 1540 0 0 0.15 0.15 {}
C {pfet.sym} 520 1500 0 0 {name=N44 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 500 1500 0 0 {name=l173 lab=bb}
C {lab_pin.sym} 540 1470 0 1 {name=l174 lab=xfa}
C {lab_pin.sym} 540 1500 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 540 1530 0 1 {name=l176 lab=xfb}
T {F pull-up bb} 590 1540 0 0 0.15 0.15 {}
C {pfet.sym} 940 1500 0 0 {name=N45 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 920 1500 0 0 {name=l177 lab=ab}
C {lab_pin.sym} 960 1470 0 1 {name=l178 lab=xfb}
C {lab_pin.sym} 960 1500 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 960 1530 0 1 {name=l180 lab=xfc}
T {F pull-up ab} 1010 1540 0 0 0.15 0.15 {}
C {pfet.sym} 1360 1500 0 0 {name=N46 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1340 1500 0 0 {name=l181 lab=ckb}
C {lab_pin.sym} 1380 1470 0 1 {name=l182 lab=xfc}
C {lab_pin.sym} 1380 1500 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1380 1530 0 1 {name=l184 lab=xf}
T {F clocked pull-up} 1430 1540 0 0 0.15 0.15 {}
C {nfet.sym} 1780 1500 0 0 {name=N47 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1760 1500 0 0 {name=l185 lab=ab}
C {lab_pin.sym} 1800 1470 0 1 {name=l186 lab=xf}
C {lab_pin.sym} 1800 1500 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1800 1530 0 1 {name=l188 lab=vss}
T {F pull-down ab} 1850 1540 0 0 0.15 0.15 {}
C {nfet.sym} 2200 1500 0 0 {name=N48 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 1500 0 0 {name=l189 lab=bb}
C {lab_pin.sym} 2220 1470 0 1 {name=l190 lab=xf}
C {lab_pin.sym} 2220 1500 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2220 1530 0 1 {name=l192 lab=vss}
T {F pull-down bb} 2270 1540 0 0 0.15 0.15 {}
C {nfet.sym} 100 1700 0 0 {name=N49 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 80 1700 0 0 {name=l193 lab=rst}
C {lab_pin.sym} 120 1670 0 1 {name=l194 lab=xf}
C {lab_pin.sym} 120 1700 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 120 1730 0 1 {name=l196 lab=vss}
T {F pull-down rst: keeps xf low in reset, so N50 does not fight} 170 1740 0 0 0.15 0.15 {}
C {pfet.sym} 520 1700 0 0 {name=N50 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 500 1700 0 0 {name=l197 lab=rstb}
C {lab_pin.sym} 540 1670 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 540 1700 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 540 1730 0 1 {name=l200 lab=yf}
T {F reset: holds yf high while ckb is high, so f stays low in reset} 590 1740 0 0 0.15 0.15 {}
C {pfet.sym} 940 1700 0 0 {name=N51 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 920 1700 0 0 {name=l201 lab=ckb}
C {lab_pin.sym} 960 1670 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 960 1700 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 960 1730 0 1 {name=l204 lab=yf}
T {F stage 2 precharge} 1010 1740 0 0 0.15 0.15 {}
C {nfet.sym} 1360 1700 0 0 {name=N52 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1340 1700 0 0 {name=l205 lab=xf}
C {lab_pin.sym} 1380 1670 0 1 {name=l206 lab=yf}
C {lab_pin.sym} 1380 1700 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1380 1730 0 1 {name=l208 lab=yfa}
T {F stage 2 evaluate} 1430 1740 0 0 0.15 0.15 {}
C {nfet.sym} 1780 1700 0 0 {name=N53 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1760 1700 0 0 {name=l209 lab=ckb}
C {lab_pin.sym} 1800 1670 0 1 {name=l210 lab=yfa}
C {lab_pin.sym} 1800 1700 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1800 1730 0 1 {name=l212 lab=vss}
T {F stage 2 clock foot} 1850 1740 0 0 0.15 0.15 {}
C {pfet.sym} 2200 1700 0 0 {name=N54 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 2180 1700 0 0 {name=l213 lab=yf}
C {lab_pin.sym} 2220 1670 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 2220 1700 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2220 1730 0 1 {name=l216 lab=f}
T {F stage 3 pull-up: fdiv's edge, nfin 2} 2270 1740 0 0 0.15 0.15 {}
C {nfet.sym} 100 1900 0 0 {name=N55 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 80 1900 0 0 {name=l217 lab=ckb}
C {lab_pin.sym} 120 1870 0 1 {name=l218 lab=f}
C {lab_pin.sym} 120 1900 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 120 1930 0 1 {name=l220 lab=fa}
T {F stage 3 clocked foot} 170 1940 0 0 0.15 0.15 {}
C {nfet.sym} 520 1900 0 0 {name=N56 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 500 1900 0 0 {name=l221 lab=yf}
C {lab_pin.sym} 540 1870 0 1 {name=l222 lab=fa}
C {lab_pin.sym} 540 1900 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 540 1930 0 1 {name=l224 lab=vss}
T {F stage 3 pull-down} 590 1940 0 0 0.15 0.15 {}
C {pfet.sym} 940 1900 0 0 {name=N57 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 920 1900 0 0 {name=l225 lab=f}
C {lab_pin.sym} 960 1870 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 960 1900 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 960 1930 0 1 {name=l228 lab=fb}
T {fdiv buffer stage 1: light load on the dynamic node f} 1010 1940 0 0 0.15 0.15 {}
C {nfet.sym} 1360 1900 0 0 {name=N58 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1340 1900 0 0 {name=l229 lab=f}
C {lab_pin.sym} 1380 1870 0 1 {name=l230 lab=fb}
C {lab_pin.sym} 1380 1900 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1380 1930 0 1 {name=l232 lab=vss}
T {fdiv buffer stage 1 pull-down} 1430 1940 0 0 0.15 0.15 {}
C {pfet.sym} 1780 1900 0 0 {name=N59 model=pmos_rvt nfin=3 m=1}
C {lab_pin.sym} 1760 1900 0 0 {name=l233 lab=fb}
C {lab_pin.sym} 1800 1870 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 1800 1900 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1800 1930 0 1 {name=l236 lab=fdiv}
T {fdiv buffer stage 2: drives the PFD and the logic's input (a few fF)} 1850 1940 0 0 0.15 0.15 {}
C {nfet.sym} 2200 1900 0 0 {name=N60 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 2180 1900 0 0 {name=l237 lab=fb}
C {lab_pin.sym} 2220 1870 0 1 {name=l238 lab=fdiv}
C {lab_pin.sym} 2220 1900 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2220 1930 0 1 {name=l240 lab=vss}
T {fdiv buffer stage 2 pull-down} 2270 1940 0 0 0.15 0.15 {}
T {wire load of every local net: 0.15 fF each (the specification's rule)} 100 2110 0 0 0.2 0.2 {}
C {capa.sym} 100 2190 0 0 {name=C1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 2160 0 1 {name=l241 lab=xaa}
C {lab_pin.sym} 100 2220 0 1 {name=l242 lab=vss}
C {capa.sym} 220 2190 0 0 {name=C2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 2160 0 1 {name=l243 lab=xa}
C {lab_pin.sym} 220 2220 0 1 {name=l244 lab=vss}
C {capa.sym} 340 2190 0 0 {name=C3 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 2160 0 1 {name=l245 lab=ya}
C {lab_pin.sym} 340 2220 0 1 {name=l246 lab=vss}
C {capa.sym} 460 2190 0 0 {name=C4 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 460 2160 0 1 {name=l247 lab=yaa}
C {lab_pin.sym} 460 2220 0 1 {name=l248 lab=vss}
C {capa.sym} 580 2190 0 0 {name=C5 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 580 2160 0 1 {name=l249 lab=ab}
C {lab_pin.sym} 580 2220 0 1 {name=l250 lab=vss}
C {capa.sym} 700 2190 0 0 {name=C6 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 700 2160 0 1 {name=l251 lab=aba}
C {lab_pin.sym} 700 2220 0 1 {name=l252 lab=vss}
C {capa.sym} 820 2190 0 0 {name=C7 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 820 2160 0 1 {name=l253 lab=xbz}
C {lab_pin.sym} 820 2220 0 1 {name=l254 lab=vss}
C {capa.sym} 940 2190 0 0 {name=C8 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 940 2160 0 1 {name=l255 lab=xbk}
C {lab_pin.sym} 940 2220 0 1 {name=l256 lab=vss}
C {capa.sym} 1060 2190 0 0 {name=C9 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1060 2160 0 1 {name=l257 lab=xb}
C {lab_pin.sym} 1060 2220 0 1 {name=l258 lab=vss}
C {capa.sym} 1180 2190 0 0 {name=C10 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1180 2160 0 1 {name=l259 lab=xbr}
C {lab_pin.sym} 1180 2220 0 1 {name=l260 lab=vss}
C {capa.sym} 1300 2190 0 0 {name=C11 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1300 2160 0 1 {name=l261 lab=yb}
C {lab_pin.sym} 1300 2220 0 1 {name=l262 lab=vss}
C {capa.sym} 1420 2190 0 0 {name=C12 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1420 2160 0 1 {name=l263 lab=yba}
C {lab_pin.sym} 1420 2220 0 1 {name=l264 lab=vss}
C {capa.sym} 1540 2190 0 0 {name=C13 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1540 2160 0 1 {name=l265 lab=bb}
C {lab_pin.sym} 1540 2220 0 1 {name=l266 lab=vss}
C {capa.sym} 1660 2190 0 0 {name=C14 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1660 2160 0 1 {name=l267 lab=bba}
C {lab_pin.sym} 1660 2220 0 1 {name=l268 lab=vss}
C {capa.sym} 100 2310 0 0 {name=C15 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 2280 0 1 {name=l269 lab=a}
C {lab_pin.sym} 100 2340 0 1 {name=l270 lab=vss}
C {capa.sym} 220 2310 0 0 {name=C16 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 2280 0 1 {name=l271 lab=g1}
C {lab_pin.sym} 220 2340 0 1 {name=l272 lab=vss}
C {capa.sym} 340 2310 0 0 {name=C17 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 2280 0 1 {name=l273 lab=g2}
C {lab_pin.sym} 340 2340 0 1 {name=l274 lab=vss}
C {capa.sym} 460 2310 0 0 {name=C18 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 460 2280 0 1 {name=l275 lab=g3}
C {lab_pin.sym} 460 2340 0 1 {name=l276 lab=vss}
C {capa.sym} 580 2310 0 0 {name=C19 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 580 2280 0 1 {name=l277 lab=h1}
C {lab_pin.sym} 580 2340 0 1 {name=l278 lab=vss}
C {capa.sym} 700 2310 0 0 {name=C20 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 700 2280 0 1 {name=l279 lab=h2}
C {lab_pin.sym} 700 2340 0 1 {name=l280 lab=vss}
C {capa.sym} 820 2310 0 0 {name=C21 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 820 2280 0 1 {name=l281 lab=ckb}
C {lab_pin.sym} 820 2340 0 1 {name=l282 lab=vss}
C {capa.sym} 940 2310 0 0 {name=C22 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 940 2280 0 1 {name=l283 lab=rstb}
C {lab_pin.sym} 940 2340 0 1 {name=l284 lab=vss}
C {capa.sym} 1060 2310 0 0 {name=C23 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1060 2280 0 1 {name=l285 lab=xfa}
C {lab_pin.sym} 1060 2340 0 1 {name=l286 lab=vss}
C {capa.sym} 1180 2310 0 0 {name=C24 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1180 2280 0 1 {name=l287 lab=xfb}
C {lab_pin.sym} 1180 2340 0 1 {name=l288 lab=vss}
C {capa.sym} 1300 2310 0 0 {name=C25 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1300 2280 0 1 {name=l289 lab=xfc}
C {lab_pin.sym} 1300 2340 0 1 {name=l290 lab=vss}
C {capa.sym} 1420 2310 0 0 {name=C26 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1420 2280 0 1 {name=l291 lab=xf}
C {lab_pin.sym} 1420 2340 0 1 {name=l292 lab=vss}
C {capa.sym} 1540 2310 0 0 {name=C27 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1540 2280 0 1 {name=l293 lab=yf}
C {lab_pin.sym} 1540 2340 0 1 {name=l294 lab=vss}
C {capa.sym} 1660 2310 0 0 {name=C28 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1660 2280 0 1 {name=l295 lab=yfa}
C {lab_pin.sym} 1660 2340 0 1 {name=l296 lab=vss}
C {capa.sym} 100 2430 0 0 {name=C29 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 2400 0 1 {name=l297 lab=f}
C {lab_pin.sym} 100 2460 0 1 {name=l298 lab=vss}
C {capa.sym} 220 2430 0 0 {name=C30 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 2400 0 1 {name=l299 lab=fa}
C {lab_pin.sym} 220 2460 0 1 {name=l300 lab=vss}
C {capa.sym} 340 2430 0 0 {name=C31 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 2400 0 1 {name=l301 lab=fb}
C {lab_pin.sym} 340 2460 0 1 {name=l302 lab=vss}
