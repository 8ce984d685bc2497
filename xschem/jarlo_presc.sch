v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_presc: TSPC dual-modulus prescaler, mc high = divide by 4, mc low = divide by 5. Three true-single-phase flops: q1 <= NOR(q2,q3,rst), q2 <= q1, q3 <= (q2|rst) & !mc; out = q2. rst parks it in state (0,0,!mc), the state just after a cycle's decision, so release is deterministic.} 0 -400 0 0 0.3 0.3 {}
T {Each flop: stage 1 (logic, clocked pull-up, transparent while ck low), stage 2 (precharged, evaluates at ck rising), stage 3 (latch).} 0 -330 0 0 0.2 0.2 {}
T {Divide by 4: 100,110,010,000. Divide by 5: 100,110,011,001,000. mc is read at the edge where q2 falls, two ck after out rises.} 0 -305 0 0 0.2 0.2 {}
T {out rises one ck after a cycle starts; the counter it clocks has two ck periods to settle mc.} 0 -280 0 0 0.2 0.2 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=ck}
C {iopin.sym} -200 -170 0 0 {name=p4 lab=mc}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=out}
C {iopin.sym} -200 -110 0 0 {name=p6 lab=rst}
C {pfet.sym} 100 100 0 0 {name=N1 model=pmos_rvt nfin=3 m=1}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 120 70 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l4 lab=x1a}
T {FF1 stage 1 pull-up: 4-high stack, nfin 3 so x1 rises within half a 5 GHz period at ss} 170 140 0 0 0.15 0.15 {}
C {pfet.sym} 520 100 0 0 {name=N2 model=pmos_rvt nfin=3 m=1}
C {lab_pin.sym} 500 100 0 0 {name=l5 lab=q3}
C {lab_pin.sym} 540 70 0 1 {name=l6 lab=x1a}
C {lab_pin.sym} 540 100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 540 130 0 1 {name=l8 lab=x1b}
T {FF1 stack: q3} 590 140 0 0 0.15 0.15 {}
C {pfet.sym} 940 100 0 0 {name=N3 model=pmos_rvt nfin=3 m=1}
C {lab_pin.sym} 920 100 0 0 {name=l9 lab=out}
C {lab_pin.sym} 960 70 0 1 {name=l10 lab=x1b}
C {lab_pin.sym} 960 100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 960 130 0 1 {name=l12 lab=x1c}
T {FF1 stack: q2 = out (changes in ck high)} 1010 140 0 0 0.15 0.15 {}
C {pfet.sym} 1360 100 0 0 {name=N4 model=pmos_rvt nfin=3 m=1}
C {lab_pin.sym} 1340 100 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1380 70 0 1 {name=l14 lab=x1c}
C {lab_pin.sym} 1380 100 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1380 130 0 1 {name=l16 lab=x1}
T {FF1 clocked pull-up next to x1: it opens last, so the stack nodes are precharged} 1430 140 0 0 0.15 0.15 {}
C {nfet.sym} 1780 100 0 0 {name=N5 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1760 100 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1800 70 0 1 {name=l18 lab=x1}
C {lab_pin.sym} 1800 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1800 130 0 1 {name=l20 lab=vss}
T {FF1 pull-down q2 = out: one fin is enough against one clocked stage} 1850 140 0 0 0.15 0.15 {}
C {nfet.sym} 2200 100 0 0 {name=N6 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 2180 100 0 0 {name=l21 lab=q3}
C {lab_pin.sym} 2220 70 0 1 {name=l22 lab=x1}
C {lab_pin.sym} 2220 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2220 130 0 1 {name=l24 lab=vss}
T {FF1 pull-down q3} 2270 140 0 0 0.15 0.15 {}
C {nfet.sym} 100 300 0 0 {name=N7 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 80 300 0 0 {name=l25 lab=rst}
C {lab_pin.sym} 120 270 0 1 {name=l26 lab=x1}
C {lab_pin.sym} 120 300 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 120 330 0 1 {name=l28 lab=vss}
T {FF1 reset: x1 low holds q1 low, so the prescaler parks in state (0,0,m)} 170 340 0 0 0.15 0.15 {}
C {pfet.sym} 520 300 0 0 {name=N8 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 500 300 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 540 270 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 540 300 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 540 330 0 1 {name=l32 lab=y1}
T {FF1 stage 2 precharge} 590 340 0 0 0.15 0.15 {}
C {nfet.sym} 940 300 0 0 {name=N9 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 920 300 0 0 {name=l33 lab=x1}
C {lab_pin.sym} 960 270 0 1 {name=l34 lab=y1}
C {lab_pin.sym} 960 300 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 960 330 0 1 {name=l36 lab=y1a}
T {FF1 stage 2 evaluate: 2-high stack, nfin 2 discharges y1 before q2 moves} 1010 340 0 0 0.15 0.15 {}
C {nfet.sym} 1360 300 0 0 {name=N10 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1340 300 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 1380 270 0 1 {name=l38 lab=y1a}
C {lab_pin.sym} 1380 300 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1380 330 0 1 {name=l40 lab=vss}
T {FF1 stage 2 clock foot} 1430 340 0 0 0.15 0.15 {}
C {pfet.sym} 1780 300 0 0 {name=N11 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1760 300 0 0 {name=l41 lab=y1}
C {lab_pin.sym} 1800 270 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1800 300 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1800 330 0 1 {name=l44 lab=q1}
T {FF1 stage 3 pull-up, drives FF2 stage 1} 1850 340 0 0 0.15 0.15 {}
C {nfet.sym} 2200 300 0 0 {name=N12 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 2180 300 0 0 {name=l45 lab=ck}
C {lab_pin.sym} 2220 270 0 1 {name=l46 lab=q1}
C {lab_pin.sym} 2220 300 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2220 330 0 1 {name=l48 lab=q1a}
T {FF1 stage 3 clocked foot} 2270 340 0 0 0.15 0.15 {}
C {nfet.sym} 100 500 0 0 {name=N13 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 80 500 0 0 {name=l49 lab=y1}
C {lab_pin.sym} 120 470 0 1 {name=l50 lab=q1a}
C {lab_pin.sym} 120 500 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 530 0 1 {name=l52 lab=vss}
T {FF1 stage 3 pull-down} 170 540 0 0 0.15 0.15 {}
C {pfet.sym} 520 500 0 0 {name=N14 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 500 500 0 0 {name=l53 lab=q1}
C {lab_pin.sym} 540 470 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 540 500 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 540 530 0 1 {name=l56 lab=x2a}
T {FF2 stage 1 pull-up (data)} 590 540 0 0 0.15 0.15 {}
C {pfet.sym} 940 500 0 0 {name=N15 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 920 500 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 960 470 0 1 {name=l58 lab=x2a}
C {lab_pin.sym} 960 500 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 960 530 0 1 {name=l60 lab=x2}
T {FF2 stage 1 clocked pull-up} 1010 540 0 0 0.15 0.15 {}
C {nfet.sym} 1360 500 0 0 {name=N16 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1340 500 0 0 {name=l61 lab=q1}
C {lab_pin.sym} 1380 470 0 1 {name=l62 lab=x2}
C {lab_pin.sym} 1380 500 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1380 530 0 1 {name=l64 lab=vss}
T {FF2 stage 1 pull-down} 1430 540 0 0 0.15 0.15 {}
C {pfet.sym} 1780 500 0 0 {name=N17 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1760 500 0 0 {name=l65 lab=ck}
C {lab_pin.sym} 1800 470 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1800 500 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1800 530 0 1 {name=l68 lab=y2}
T {FF2 stage 2 precharge} 1850 540 0 0 0.15 0.15 {}
C {nfet.sym} 2200 500 0 0 {name=N18 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 2180 500 0 0 {name=l69 lab=x2}
C {lab_pin.sym} 2220 470 0 1 {name=l70 lab=y2}
C {lab_pin.sym} 2220 500 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2220 530 0 1 {name=l72 lab=y2a}
T {FF2 stage 2 evaluate} 2270 540 0 0 0.15 0.15 {}
C {nfet.sym} 100 700 0 0 {name=N19 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 80 700 0 0 {name=l73 lab=ck}
C {lab_pin.sym} 120 670 0 1 {name=l74 lab=y2a}
C {lab_pin.sym} 120 700 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 120 730 0 1 {name=l76 lab=vss}
T {FF2 stage 2 clock foot} 170 740 0 0 0.15 0.15 {}
C {pfet.sym} 520 700 0 0 {name=N20 model=pmos_rvt nfin=3 m=1}
C {lab_pin.sym} 500 700 0 0 {name=l77 lab=y2}
C {lab_pin.sym} 540 670 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 540 700 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 540 730 0 1 {name=l80 lab=q2b}
T {FF2 stage 3 pull-up, nfin 3: q2b drives FF3 and the out inverter (critical loop)} 590 740 0 0 0.15 0.15 {}
C {nfet.sym} 940 700 0 0 {name=N21 model=nmos_rvt nfin=3 m=1}
C {lab_pin.sym} 920 700 0 0 {name=l81 lab=ck}
C {lab_pin.sym} 960 670 0 1 {name=l82 lab=q2b}
C {lab_pin.sym} 960 700 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 960 730 0 1 {name=l84 lab=q2c}
T {FF2 stage 3 clocked foot, nfin 3 as the pull-up} 1010 740 0 0 0.15 0.15 {}
C {nfet.sym} 1360 700 0 0 {name=N22 model=nmos_rvt nfin=3 m=1}
C {lab_pin.sym} 1340 700 0 0 {name=l85 lab=y2}
C {lab_pin.sym} 1380 670 0 1 {name=l86 lab=q2c}
C {lab_pin.sym} 1380 700 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1380 730 0 1 {name=l88 lab=vss}
T {FF2 stage 3 pull-down} 1430 740 0 0 0.15 0.15 {}
C {pfet.sym} 1780 700 0 0 {name=N23 model=pmos_rvt nfin=3 m=1}
C {lab_pin.sym} 1760 700 0 0 {name=l89 lab=q2b}
C {lab_pin.sym} 1800 670 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1800 700 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1800 730 0 1 {name=l92 lab=out}
T {out inverter: drives FF1 and the counter's clocks (about 1.5 fF)} 1850 740 0 0 0.15 0.15 {}
C {nfet.sym} 2200 700 0 0 {name=N24 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 2180 700 0 0 {name=l93 lab=q2b}
C {lab_pin.sym} 2220 670 0 1 {name=l94 lab=out}
C {lab_pin.sym} 2220 700 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2220 730 0 1 {name=l96 lab=vss}
T {out inverter pull-down} 2270 740 0 0 0.15 0.15 {}
C {pfet.sym} 100 900 0 0 {name=N25 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 80 900 0 0 {name=l97 lab=mc}
C {lab_pin.sym} 120 870 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 120 900 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 120 930 0 1 {name=l100 lab=x3a}
T {FF3 stage 1 pull-up mc, in series with (q2b | rstb)} 170 940 0 0 0.15 0.15 {}
C {pfet.sym} 520 900 0 0 {name=N26 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 500 900 0 0 {name=l101 lab=q2b}
C {lab_pin.sym} 540 870 0 1 {name=l102 lab=x3a}
C {lab_pin.sym} 540 900 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 540 930 0 1 {name=l104 lab=x3b}
T {FF3 pull-up q2b} 590 940 0 0 0.15 0.15 {}
C {pfet.sym} 940 900 0 0 {name=N27 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 920 900 0 0 {name=l105 lab=rstb}
C {lab_pin.sym} 960 870 0 1 {name=l106 lab=x3a}
C {lab_pin.sym} 960 900 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 960 930 0 1 {name=l108 lab=x3b}
T {FF3 pull-up rstb: in reset q3 follows not mc, so the parked state carries this cycle's modulus} 1010 940 0 0 0.15 0.15 {}
C {pfet.sym} 1360 900 0 0 {name=N28 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1340 900 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 1380 870 0 1 {name=l110 lab=x3b}
C {lab_pin.sym} 1380 900 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1380 930 0 1 {name=l112 lab=x3}
T {FF3 clocked pull-up next to x3} 1430 940 0 0 0.15 0.15 {}
C {nfet.sym} 1780 900 0 0 {name=N29 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1760 900 0 0 {name=l113 lab=mc}
C {lab_pin.sym} 1800 870 0 1 {name=l114 lab=x3}
C {lab_pin.sym} 1800 900 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1800 930 0 1 {name=l116 lab=vss}
T {FF3 pull-down mc} 1850 940 0 0 0.15 0.15 {}
C {nfet.sym} 2200 900 0 0 {name=N30 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 2180 900 0 0 {name=l117 lab=q2b}
C {lab_pin.sym} 2220 870 0 1 {name=l118 lab=x3c}
C {lab_pin.sym} 2220 900 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2220 930 0 1 {name=l120 lab=vss}
T {FF3 pull-down q2b, 2-high with rstb so nfin 2} 2270 940 0 0 0.15 0.15 {}
C {nfet.sym} 100 1100 0 0 {name=N31 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 80 1100 0 0 {name=l121 lab=rstb}
C {lab_pin.sym} 120 1070 0 1 {name=l122 lab=x3}
C {lab_pin.sym} 120 1100 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 120 1130 0 1 {name=l124 lab=x3c}
T {FF3 pull-down rstb} 170 1140 0 0 0.15 0.15 {}
C {pfet.sym} 520 1100 0 0 {name=N32 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 500 1100 0 0 {name=l125 lab=ck}
C {lab_pin.sym} 540 1070 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 540 1100 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 540 1130 0 1 {name=l128 lab=y3}
T {FF3 stage 2 precharge} 590 1140 0 0 0.15 0.15 {}
C {nfet.sym} 940 1100 0 0 {name=N33 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 920 1100 0 0 {name=l129 lab=x3}
C {lab_pin.sym} 960 1070 0 1 {name=l130 lab=y3}
C {lab_pin.sym} 960 1100 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 960 1130 0 1 {name=l132 lab=y3a}
T {FF3 stage 2 evaluate} 1010 1140 0 0 0.15 0.15 {}
C {nfet.sym} 1360 1100 0 0 {name=N34 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1340 1100 0 0 {name=l133 lab=ck}
C {lab_pin.sym} 1380 1070 0 1 {name=l134 lab=y3a}
C {lab_pin.sym} 1380 1100 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1380 1130 0 1 {name=l136 lab=vss}
T {FF3 stage 2 clock foot} 1430 1140 0 0 0.15 0.15 {}
C {pfet.sym} 1780 1100 0 0 {name=N35 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1760 1100 0 0 {name=l137 lab=y3}
C {lab_pin.sym} 1800 1070 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1800 1100 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1800 1130 0 1 {name=l140 lab=q3}
T {FF3 stage 3 pull-up, drives FF1 stage 1} 1850 1140 0 0 0.15 0.15 {}
C {nfet.sym} 2200 1100 0 0 {name=N36 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 2180 1100 0 0 {name=l141 lab=ck}
C {lab_pin.sym} 2220 1070 0 1 {name=l142 lab=q3}
C {lab_pin.sym} 2220 1100 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2220 1130 0 1 {name=l144 lab=q3a}
T {FF3 stage 3 clocked foot} 2270 1140 0 0 0.15 0.15 {}
C {nfet.sym} 100 1300 0 0 {name=N37 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 80 1300 0 0 {name=l145 lab=y3}
C {lab_pin.sym} 120 1270 0 1 {name=l146 lab=q3a}
C {lab_pin.sym} 120 1300 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 120 1330 0 1 {name=l148 lab=vss}
T {FF3 stage 3 pull-down} 170 1340 0 0 0.15 0.15 {}
C {pfet.sym} 520 1300 0 0 {name=N38 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 500 1300 0 0 {name=l149 lab=rst}
C {lab_pin.sym} 540 1270 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 540 1300 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 540 1330 0 1 {name=l152 lab=rstb}
T {rstb inverter: static, minimum size} 590 1340 0 0 0.15 0.15 {}
C {nfet.sym} 940 1300 0 0 {name=N39 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 920 1300 0 0 {name=l153 lab=rst}
C {lab_pin.sym} 960 1270 0 1 {name=l154 lab=rstb}
C {lab_pin.sym} 960 1300 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 960 1330 0 1 {name=l156 lab=vss}
T {rstb inverter pull-down} 1010 1340 0 0 0.15 0.15 {}
T {wire load of every local net: 0.15 fF each (the specification's rule)} 100 1510 0 0 0.2 0.2 {}
C {capa.sym} 100 1590 0 0 {name=C1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 1560 0 1 {name=l157 lab=x1a}
C {lab_pin.sym} 100 1620 0 1 {name=l158 lab=vss}
C {capa.sym} 220 1590 0 0 {name=C2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 1560 0 1 {name=l159 lab=x1b}
C {lab_pin.sym} 220 1620 0 1 {name=l160 lab=vss}
C {capa.sym} 340 1590 0 0 {name=C3 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 1560 0 1 {name=l161 lab=x1c}
C {lab_pin.sym} 340 1620 0 1 {name=l162 lab=vss}
C {capa.sym} 460 1590 0 0 {name=C4 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 460 1560 0 1 {name=l163 lab=x1}
C {lab_pin.sym} 460 1620 0 1 {name=l164 lab=vss}
C {capa.sym} 580 1590 0 0 {name=C5 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 580 1560 0 1 {name=l165 lab=y1}
C {lab_pin.sym} 580 1620 0 1 {name=l166 lab=vss}
C {capa.sym} 700 1590 0 0 {name=C6 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 700 1560 0 1 {name=l167 lab=y1a}
C {lab_pin.sym} 700 1620 0 1 {name=l168 lab=vss}
C {capa.sym} 820 1590 0 0 {name=C7 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 820 1560 0 1 {name=l169 lab=q1}
C {lab_pin.sym} 820 1620 0 1 {name=l170 lab=vss}
C {capa.sym} 940 1590 0 0 {name=C8 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 940 1560 0 1 {name=l171 lab=q1a}
C {lab_pin.sym} 940 1620 0 1 {name=l172 lab=vss}
C {capa.sym} 1060 1590 0 0 {name=C9 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1060 1560 0 1 {name=l173 lab=x2a}
C {lab_pin.sym} 1060 1620 0 1 {name=l174 lab=vss}
C {capa.sym} 1180 1590 0 0 {name=C10 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1180 1560 0 1 {name=l175 lab=x2}
C {lab_pin.sym} 1180 1620 0 1 {name=l176 lab=vss}
C {capa.sym} 1300 1590 0 0 {name=C11 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1300 1560 0 1 {name=l177 lab=y2}
C {lab_pin.sym} 1300 1620 0 1 {name=l178 lab=vss}
C {capa.sym} 1420 1590 0 0 {name=C12 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1420 1560 0 1 {name=l179 lab=y2a}
C {lab_pin.sym} 1420 1620 0 1 {name=l180 lab=vss}
C {capa.sym} 1540 1590 0 0 {name=C13 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1540 1560 0 1 {name=l181 lab=q2b}
C {lab_pin.sym} 1540 1620 0 1 {name=l182 lab=vss}
C {capa.sym} 1660 1590 0 0 {name=C14 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1660 1560 0 1 {name=l183 lab=q2c}
C {lab_pin.sym} 1660 1620 0 1 {name=l184 lab=vss}
C {capa.sym} 100 1710 0 0 {name=C15 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 100 1680 0 1 {name=l185 lab=out}
C {lab_pin.sym} 100 1740 0 1 {name=l186 lab=vss}
C {capa.sym} 220 1710 0 0 {name=C16 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 220 1680 0 1 {name=l187 lab=x3a}
C {lab_pin.sym} 220 1740 0 1 {name=l188 lab=vss}
C {capa.sym} 340 1710 0 0 {name=C17 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 340 1680 0 1 {name=l189 lab=x3b}
C {lab_pin.sym} 340 1740 0 1 {name=l190 lab=vss}
C {capa.sym} 460 1710 0 0 {name=C18 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 460 1680 0 1 {name=l191 lab=x3}
C {lab_pin.sym} 460 1740 0 1 {name=l192 lab=vss}
C {capa.sym} 580 1710 0 0 {name=C19 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 580 1680 0 1 {name=l193 lab=x3c}
C {lab_pin.sym} 580 1740 0 1 {name=l194 lab=vss}
C {capa.sym} 700 1710 0 0 {name=C20 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 700 1680 0 1 {name=l195 lab=y3}
C {lab_pin.sym} 700 1740 0 1 {name=l196 lab=vss}
C {capa.sym} 820 1710 0 0 {name=C21 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 820 1680 0 1 {name=l197 lab=y3a}
C {lab_pin.sym} 820 1740 0 1 {name=l198 lab=vss}
C {capa.sym} 940 1710 0 0 {name=C22 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 940 1680 0 1 {name=l199 lab=q3}
C {lab_pin.sym} 940 1740 0 1 {name=l200 lab=vss}
C {capa.sym} 1060 1710 0 0 {name=C23 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1060 1680 0 1 {name=l201 lab=q3a}
C {lab_pin.sym} 1060 1740 0 1 {name=l202 lab=vss}
C {capa.sym} 1180 1710 0 0 {name=C24 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1180 1680 0 1 {name=l203 lab=rstb}
C {lab_pin.sym} 1180 1740 0 1 {name=l204 lab=vss}
