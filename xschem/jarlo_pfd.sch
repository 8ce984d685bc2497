v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jarlo_pfd: dead-zone-free phase-frequency detector. Two true-single-phase flops (D = 1) on ref and fdiv, cleared
together by rsti = rst or (up and dn) through a Vt-limited reset stage (minimum pulse 46-57 ps over tt, ss, ff).
upb and dnb come through pass gates matched to the up and dn inverters (edges within 5 ps). late: each output
is sampled Tref/4 after its own rising edge (RC ramp into an inverter, kept by a precharged sampler and a hold
stage until the next pulse ends); late = OR of the two samples, held low by rst. Wire load on every local net.} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=ref}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=fdiv}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=rst}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=up}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=upb}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=dn}
C {iopin.sym} -600 -60 0 0 {name=p9 lab=dnb}
C {iopin.sym} -600 -30 0 0 {name=p10 lab=late}
T {up flop: true single-phase, D = 1, clocked by ref, cleared by rsti; yu is upb before its pass gate} -60 -390 0 0 0.25 0.25 {}
C {pfet.sym} 60 -300 0 0 {name=NPu1 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 40 -300 0 0 {name=l1 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 80 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -270 0 1 {name=l3 sig_type=std_logic lab=xu1}
C {lab_pin.sym} 80 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {cuts the x precharge during reset (no fight with the clear device); 2 ns to precharge: 1 fin} 220 -310 0 0 0.15 0.15 {}
C {pfet.sym} 60 -160 0 0 {name=NPu2 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 40 -160 0 0 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} 80 -190 0 1 {name=l6 sig_type=std_logic lab=xu1}
C {lab_pin.sym} 80 -130 0 1 {name=l7 sig_type=std_logic lab=xu}
C {lab_pin.sym} 80 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {precharges x while ref is low; 1 fin keeps the ref load light} 220 -170 0 0 0.15 0.15 {}
C {nfet.sym} 60 -20 0 0 {name=NNu1 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 40 -20 0 0 {name=l9 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 80 -50 0 1 {name=l10 sig_type=std_logic lab=xu}
C {lab_pin.sym} 80 10 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -20 0 1 {name=l12 sig_type=std_logic lab=vss}
T {clears x inside the reset pulse; 2 fins: part of the 50 ps pulse} 220 -30 0 0 0.15 0.15 {}
C {pfet.sym} 60 120 0 0 {name=NPu3 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 40 120 0 0 {name=l13 sig_type=std_logic lab=xu}
C {lab_pin.sym} 80 90 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 150 0 1 {name=l15 sig_type=std_logic lab=yu}
C {lab_pin.sym} 80 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {returns yu high once x is cleared; 2 fins: part of the pulse width} 220 110 0 0 0.15 0.15 {}
C {nfet.sym} 60 260 0 0 {name=NNu2 model=nmos_rvt nfin=3 m=1}
C {lab_pin.sym} 40 260 0 0 {name=l17 sig_type=std_logic lab=xu}
C {lab_pin.sym} 80 230 0 1 {name=l18 sig_type=std_logic lab=yu}
C {lab_pin.sym} 80 290 0 1 {name=l19 sig_type=std_logic lab=yu1}
C {lab_pin.sym} 80 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {ref edge pulls yu low: 3 fins in the stack set the ref->up delay (about 20 ps)} 220 250 0 0 0.15 0.15 {}
C {nfet.sym} 60 400 0 0 {name=NNu3 model=nmos_rvt nfin=3 m=1}
C {lab_pin.sym} 40 400 0 0 {name=l21 sig_type=std_logic lab=ref}
C {lab_pin.sym} 80 370 0 1 {name=l22 sig_type=std_logic lab=yu1}
C {lab_pin.sym} 80 430 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {clocked device of the same stack, 3 fins; identical on both sides} 220 390 0 0 0.15 0.15 {}
C {pfet.sym} 60 540 0 0 {name=NPu4 model=pmos_rvt nfin=4 m=1}
C {lab_pin.sym} 40 540 0 0 {name=l25 sig_type=std_logic lab=yu}
C {lab_pin.sym} 80 510 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 570 0 1 {name=l27 sig_type=std_logic lab=up}
C {lab_pin.sym} 80 540 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {up driver: pump switch gate, reset AOI, late sampler; 4 fins, sized with the pass gate for < 5 ps skew} 220 530 0 0 0.15 0.15 {}
C {nfet.sym} 60 680 0 0 {name=NNu4 model=nmos_rvt nfin=3 m=1}
C {lab_pin.sym} 40 680 0 0 {name=l29 sig_type=std_logic lab=yu}
C {lab_pin.sym} 80 650 0 1 {name=l30 sig_type=std_logic lab=up}
C {lab_pin.sym} 80 710 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 680 0 1 {name=l32 sig_type=std_logic lab=vss}
T {up driver pull-down; 3 fins, matched to the pass gate on the falling edge} 220 670 0 0 0.15 0.15 {}
C {pfet.sym} 60 820 0 0 {name=NPu5 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 40 820 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 790 0 1 {name=l34 sig_type=std_logic lab=yu}
C {lab_pin.sym} 80 850 0 1 {name=l35 sig_type=std_logic lab=upb}
C {lab_pin.sym} 80 820 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {pass gate: upb is yu delayed like one inverter, so upb edges meet up edges (< 5 ps)} 220 810 0 0 0.15 0.15 {}
C {nfet.sym} 60 960 0 0 {name=NNu5 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 40 960 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 930 0 1 {name=l38 sig_type=std_logic lab=upb}
C {lab_pin.sym} 80 990 0 1 {name=l39 sig_type=std_logic lab=yu}
C {lab_pin.sym} 80 960 0 1 {name=l40 sig_type=std_logic lab=vss}
T {pass gate n half; 1 fin each: sized for the skew, not for speed} 220 950 0 0 0.15 0.15 {}
T {dn flop: true single-phase, D = 1, clocked by fdiv, cleared by rsti; yd is dnb before its pass gate} 840 -390 0 0 0.25 0.25 {}
C {pfet.sym} 960 -300 0 0 {name=NPd1 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 940 -300 0 0 {name=l41 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 980 -330 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -270 0 1 {name=l43 sig_type=std_logic lab=xd1}
C {lab_pin.sym} 980 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {cuts the x precharge during reset (no fight with the clear device); 2 ns to precharge: 1 fin} 1120 -310 0 0 0.15 0.15 {}
C {pfet.sym} 960 -160 0 0 {name=NPd2 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 940 -160 0 0 {name=l45 sig_type=std_logic lab=fdiv}
C {lab_pin.sym} 980 -190 0 1 {name=l46 sig_type=std_logic lab=xd1}
C {lab_pin.sym} 980 -130 0 1 {name=l47 sig_type=std_logic lab=xd}
C {lab_pin.sym} 980 -160 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {precharges x while fdiv is low; 1 fin keeps the fdiv load light} 1120 -170 0 0 0.15 0.15 {}
C {nfet.sym} 960 -20 0 0 {name=NNd1 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 940 -20 0 0 {name=l49 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 980 -50 0 1 {name=l50 sig_type=std_logic lab=xd}
C {lab_pin.sym} 980 10 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -20 0 1 {name=l52 sig_type=std_logic lab=vss}
T {clears x inside the reset pulse; 2 fins: part of the 50 ps pulse} 1120 -30 0 0 0.15 0.15 {}
C {pfet.sym} 960 120 0 0 {name=NPd3 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 940 120 0 0 {name=l53 sig_type=std_logic lab=xd}
C {lab_pin.sym} 980 90 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 150 0 1 {name=l55 sig_type=std_logic lab=yd}
C {lab_pin.sym} 980 120 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {returns yd high once x is cleared; 2 fins: part of the pulse width} 1120 110 0 0 0.15 0.15 {}
C {nfet.sym} 960 260 0 0 {name=NNd2 model=nmos_rvt nfin=3 m=1}
C {lab_pin.sym} 940 260 0 0 {name=l57 sig_type=std_logic lab=xd}
C {lab_pin.sym} 980 230 0 1 {name=l58 sig_type=std_logic lab=yd}
C {lab_pin.sym} 980 290 0 1 {name=l59 sig_type=std_logic lab=yd1}
C {lab_pin.sym} 980 260 0 1 {name=l60 sig_type=std_logic lab=vss}
T {fdiv edge pulls yd low: 3 fins in the stack set the fdiv->dn delay (about 20 ps)} 1120 250 0 0 0.15 0.15 {}
C {nfet.sym} 960 400 0 0 {name=NNd3 model=nmos_rvt nfin=3 m=1}
C {lab_pin.sym} 940 400 0 0 {name=l61 sig_type=std_logic lab=fdiv}
C {lab_pin.sym} 980 370 0 1 {name=l62 sig_type=std_logic lab=yd1}
C {lab_pin.sym} 980 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {clocked device of the same stack, 3 fins; identical on both sides} 1120 390 0 0 0.15 0.15 {}
C {pfet.sym} 960 540 0 0 {name=NPd4 model=pmos_rvt nfin=4 m=1}
C {lab_pin.sym} 940 540 0 0 {name=l65 sig_type=std_logic lab=yd}
C {lab_pin.sym} 980 510 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 570 0 1 {name=l67 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 540 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {dn driver: pump switch gate, reset AOI, late sampler; 4 fins, sized with the pass gate for < 5 ps skew} 1120 530 0 0 0.15 0.15 {}
C {nfet.sym} 960 680 0 0 {name=NNd4 model=nmos_rvt nfin=3 m=1}
C {lab_pin.sym} 940 680 0 0 {name=l69 sig_type=std_logic lab=yd}
C {lab_pin.sym} 980 650 0 1 {name=l70 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 710 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 680 0 1 {name=l72 sig_type=std_logic lab=vss}
T {dn driver pull-down; 3 fins, matched to the pass gate on the falling edge} 1120 670 0 0 0.15 0.15 {}
C {pfet.sym} 960 820 0 0 {name=NPd5 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 940 820 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 790 0 1 {name=l74 sig_type=std_logic lab=yd}
C {lab_pin.sym} 980 850 0 1 {name=l75 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 980 820 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {pass gate: dnb is yd delayed like one inverter, so dnb edges meet dn edges (< 5 ps)} 1120 810 0 0 0.15 0.15 {}
C {nfet.sym} 960 960 0 0 {name=NNd5 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 940 960 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 930 0 1 {name=l78 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 980 990 0 1 {name=l79 sig_type=std_logic lab=yd}
C {lab_pin.sym} 980 960 0 1 {name=l80 sig_type=std_logic lab=vss}
T {pass gate n half; 1 fin each: sized for the skew, not for speed} 1120 950 0 0 0.15 0.15 {}
T {reset: rsti = rst or (up and dn); the pulse width comes from the AOI and a Vt-limited pull-up whose delay falls when hot, which flattens the corners (46-57 ps)} 1740 -390 0 0 0.25 0.25 {}
C {pfet.sym} 1860 -300 0 0 {name=NPR1 model=pmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1840 -300 0 0 {name=l81 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1880 -330 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -270 0 1 {name=l83 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1880 -300 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {AOI pull-up, rst side; 1 fin (rn rising only ends the reset)} 2020 -310 0 0 0.15 0.15 {}
C {pfet.sym} 1860 -160 0 0 {name=NPR2 model=pmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1840 -160 0 0 {name=l85 sig_type=std_logic lab=up}
C {lab_pin.sym} 1880 -190 0 1 {name=l86 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1880 -130 0 1 {name=l87 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1880 -160 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {AOI pull-up; 1 fin} 2020 -170 0 0 0.15 0.15 {}
C {pfet.sym} 1860 -20 0 0 {name=NPR3 model=pmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1840 -20 0 0 {name=l89 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1880 -50 0 1 {name=l90 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1880 10 0 1 {name=l91 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1880 -20 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {AOI pull-up; 1 fin} 2020 -30 0 0 0.15 0.15 {}
C {nfet.sym} 1860 120 0 0 {name=NNR1 model=nmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1840 120 0 0 {name=l93 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1880 90 0 1 {name=l94 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1880 150 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 120 0 1 {name=l96 sig_type=std_logic lab=vss}
T {external rst forces the reset} 2020 110 0 0 0.15 0.15 {}
C {nfet.sym} 1860 260 0 0 {name=NNR2 model=nmos_slvt nfin=3 m=1}
C {lab_pin.sym} 1840 260 0 0 {name=l97 sig_type=std_logic lab=up}
C {lab_pin.sym} 1880 230 0 1 {name=l98 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1880 290 0 1 {name=l99 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1880 260 0 1 {name=l100 sig_type=std_logic lab=vss}
T {up and dn high: starts the reset; 3 fins (sized for the corner spread of the width)} 2020 250 0 0 0.15 0.15 {}
C {nfet.sym} 1860 400 0 0 {name=NNR3 model=nmos_slvt nfin=3 m=1}
C {lab_pin.sym} 1840 400 0 0 {name=l101 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1880 370 0 1 {name=l102 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1880 430 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 400 0 1 {name=l104 sig_type=std_logic lab=vss}
T {same stack, 3 fins; up and dn see one gate load each} 2020 390 0 0 0.15 0.15 {}
C {pfet.sym} 1860 540 0 0 {name=NPRP model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1840 540 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 510 0 1 {name=l106 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1880 570 0 1 {name=l107 sig_type=std_logic lab=rng}
C {lab_pin.sym} 1880 540 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {pass device: rng falls only to about |Vtp|, slowly; 2 fins} 2020 530 0 0 0.15 0.15 {}
C {pfet.sym} 1860 680 0 0 {name=NPR4 model=pmos_rvt nfin=2 m=1}
C {lab_pin.sym} 1840 680 0 0 {name=l109 sig_type=std_logic lab=rng}
C {lab_pin.sym} 1880 650 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 710 0 1 {name=l111 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1880 680 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {Vt-limited pull-up (overdrive VDD - 2|Vtp|): the reset edge; 2 fins set the width to 52 ps at tt} 2020 670 0 0 0.15 0.15 {}
C {nfet.sym} 1860 820 0 0 {name=NNR4 model=nmos_slvt nfin=1 m=1}
C {lab_pin.sym} 1840 820 0 0 {name=l113 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1880 790 0 1 {name=l114 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1880 850 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 820 0 1 {name=l116 sig_type=std_logic lab=vss}
T {ends the reset; 1 fin} 2020 810 0 0 0.15 0.15 {}
T {late, up side: up is sampled Tref/4 after its rising edge; bu crosses VDD/2 only if up stays high ~1 ns; the sample is kept at up falling} -60 1410 0 0 0.25 0.25 {}
C {res.sym} 60 1500 0 0 {name=RLu value=\{36k*rscale\} m=1}
C {lab_pin.sym} 60 1470 0 1 {name=l117 sig_type=std_logic lab=up}
C {lab_pin.sym} 60 1530 0 1 {name=l118 sig_type=std_logic lab=bu}
T {with CLu: tau = 1.3 ns; bu trips the inverter 1.0 ns after up rises at tt (moves with rscale*cscale)} 220 1490 0 0 0.15 0.15 {}
C {capa.sym} 60 1640 0 0 {name=CLu value=\{36f*cscale\} m=1}
C {lab_pin.sym} 60 1610 0 1 {name=l119 sig_type=std_logic lab=bu}
C {lab_pin.sym} 60 1670 0 1 {name=l120 sig_type=std_logic lab=vss}
T {36 fF: large against the 0.1 fF threshold gate and the wire} 220 1630 0 0 0.15 0.15 {}
C {nfet.sym} 60 1780 0 0 {name=NNLu1 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 40 1780 0 0 {name=l121 sig_type=std_logic lab=yu}
C {lab_pin.sym} 80 1750 0 1 {name=l122 sig_type=std_logic lab=bu}
C {lab_pin.sym} 80 1810 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1780 0 1 {name=l124 sig_type=std_logic lab=vss}
T {empties bu while up is low (yu high): 2 fins clear 36 fF within the 1.2 ns gap after a 2.8 ns pulse} 220 1770 0 0 0.15 0.15 {}
C {pfet.sym} 60 1920 0 0 {name=NPLu2 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 40 1920 0 0 {name=l125 sig_type=std_logic lab=bu}
C {lab_pin.sym} 80 1890 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1950 0 1 {name=l127 sig_type=std_logic lab=bdu}
C {lab_pin.sym} 80 1920 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {threshold inverter on the RC ramp: trips near VDD/2; 1 fin} 220 1910 0 0 0.15 0.15 {}
C {nfet.sym} 60 2060 0 0 {name=NNLu2 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 40 2060 0 0 {name=l129 sig_type=std_logic lab=bu}
C {lab_pin.sym} 80 2030 0 1 {name=l130 sig_type=std_logic lab=bdu}
C {lab_pin.sym} 80 2090 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 2060 0 1 {name=l132 sig_type=std_logic lab=vss}
T {threshold inverter n half; 1 fin} 220 2050 0 0 0.15 0.15 {}
C {nfet.sym} 60 2200 0 0 {name=NNLu3 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 40 2200 0 0 {name=l133 sig_type=std_logic lab=up}
C {lab_pin.sym} 80 2170 0 1 {name=l134 sig_type=std_logic lab=su}
C {lab_pin.sym} 80 2230 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 2200 0 1 {name=l136 sig_type=std_logic lab=vss}
T {sample node held low while up is high (precharge); 1 fin} 220 2190 0 0 0.15 0.15 {}
C {pfet.sym} 60 2340 0 0 {name=NPLu3 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 40 2340 0 0 {name=l137 sig_type=std_logic lab=up}
C {lab_pin.sym} 80 2310 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2370 0 1 {name=l139 sig_type=std_logic lab=su1}
C {lab_pin.sym} 80 2340 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {opens when up falls: the sample instant} 220 2330 0 0 0.15 0.15 {}
C {pfet.sym} 60 2480 0 0 {name=NPLu4 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 40 2480 0 0 {name=l141 sig_type=std_logic lab=bdu}
C {lab_pin.sym} 80 2450 0 1 {name=l142 sig_type=std_logic lab=su1}
C {lab_pin.sym} 80 2510 0 1 {name=l143 sig_type=std_logic lab=su}
C {lab_pin.sym} 80 2480 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {su goes high if bdu fell, i.e. up outlasted the delay; bu drains slowly, so the sample is safe} 220 2470 0 0 0.15 0.15 {}
C {pfet.sym} 60 2620 0 0 {name=NPLu5 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 40 2620 0 0 {name=l145 sig_type=std_logic lab=up}
C {lab_pin.sym} 80 2590 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 2650 0 1 {name=l147 sig_type=std_logic lab=tu1}
C {lab_pin.sym} 80 2620 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {hold stage: opaque while up is high, so late holds through the next pulse} 220 2610 0 0 0.15 0.15 {}
C {pfet.sym} 60 2760 0 0 {name=NPLu6 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 40 2760 0 0 {name=l149 sig_type=std_logic lab=su}
C {lab_pin.sym} 80 2730 0 1 {name=l150 sig_type=std_logic lab=tu1}
C {lab_pin.sym} 80 2790 0 1 {name=l151 sig_type=std_logic lab=tu}
C {lab_pin.sym} 80 2760 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {hold stage pull-up; 1 fin} 220 2750 0 0 0.15 0.15 {}
C {nfet.sym} 60 2900 0 0 {name=NNLu6 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 40 2900 0 0 {name=l153 sig_type=std_logic lab=su}
C {lab_pin.sym} 80 2870 0 1 {name=l154 sig_type=std_logic lab=tu}
C {lab_pin.sym} 80 2930 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 2900 0 1 {name=l156 sig_type=std_logic lab=vss}
T {hold stage pull-down: tu low = late on the up side} 220 2890 0 0 0.15 0.15 {}
T {late, dn side: dn is sampled Tref/4 after its rising edge; bd crosses VDD/2 only if dn stays high ~1 ns; the sample is kept at dn falling} 840 1410 0 0 0.25 0.25 {}
C {res.sym} 960 1500 0 0 {name=RLd value=\{36k*rscale\} m=1}
C {lab_pin.sym} 960 1470 0 1 {name=l157 sig_type=std_logic lab=dn}
C {lab_pin.sym} 960 1530 0 1 {name=l158 sig_type=std_logic lab=bd}
T {with CLd: tau = 1.3 ns; bd trips the inverter 1.0 ns after dn rises at tt (moves with rscale*cscale)} 1120 1490 0 0 0.15 0.15 {}
C {capa.sym} 960 1640 0 0 {name=CLd value=\{36f*cscale\} m=1}
C {lab_pin.sym} 960 1610 0 1 {name=l159 sig_type=std_logic lab=bd}
C {lab_pin.sym} 960 1670 0 1 {name=l160 sig_type=std_logic lab=vss}
T {36 fF: large against the 0.1 fF threshold gate and the wire} 1120 1630 0 0 0.15 0.15 {}
C {nfet.sym} 960 1780 0 0 {name=NNLd1 model=nmos_rvt nfin=2 m=1}
C {lab_pin.sym} 940 1780 0 0 {name=l161 sig_type=std_logic lab=yd}
C {lab_pin.sym} 980 1750 0 1 {name=l162 sig_type=std_logic lab=bd}
C {lab_pin.sym} 980 1810 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1780 0 1 {name=l164 sig_type=std_logic lab=vss}
T {empties bd while dn is low (yd high): 2 fins clear 36 fF within the 1.2 ns gap after a 2.8 ns pulse} 1120 1770 0 0 0.15 0.15 {}
C {pfet.sym} 960 1920 0 0 {name=NPLd2 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 940 1920 0 0 {name=l165 sig_type=std_logic lab=bd}
C {lab_pin.sym} 980 1890 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1950 0 1 {name=l167 sig_type=std_logic lab=bdd}
C {lab_pin.sym} 980 1920 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {threshold inverter on the RC ramp: trips near VDD/2; 1 fin} 1120 1910 0 0 0.15 0.15 {}
C {nfet.sym} 960 2060 0 0 {name=NNLd2 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 940 2060 0 0 {name=l169 sig_type=std_logic lab=bd}
C {lab_pin.sym} 980 2030 0 1 {name=l170 sig_type=std_logic lab=bdd}
C {lab_pin.sym} 980 2090 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2060 0 1 {name=l172 sig_type=std_logic lab=vss}
T {threshold inverter n half; 1 fin} 1120 2050 0 0 0.15 0.15 {}
C {nfet.sym} 960 2200 0 0 {name=NNLd3 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 940 2200 0 0 {name=l173 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 2170 0 1 {name=l174 sig_type=std_logic lab=sd}
C {lab_pin.sym} 980 2230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2200 0 1 {name=l176 sig_type=std_logic lab=vss}
T {sample node held low while dn is high (precharge); 1 fin} 1120 2190 0 0 0.15 0.15 {}
C {pfet.sym} 960 2340 0 0 {name=NPLd3 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 940 2340 0 0 {name=l177 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 2310 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2370 0 1 {name=l179 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 980 2340 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {opens when dn falls: the sample instant} 1120 2330 0 0 0.15 0.15 {}
C {pfet.sym} 960 2480 0 0 {name=NPLd4 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 940 2480 0 0 {name=l181 sig_type=std_logic lab=bdd}
C {lab_pin.sym} 980 2450 0 1 {name=l182 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 980 2510 0 1 {name=l183 sig_type=std_logic lab=sd}
C {lab_pin.sym} 980 2480 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {sd goes high if bdd fell, i.e. dn outlasted the delay; bd drains slowly, so the sample is safe} 1120 2470 0 0 0.15 0.15 {}
C {pfet.sym} 960 2620 0 0 {name=NPLd5 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 940 2620 0 0 {name=l185 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 2590 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2650 0 1 {name=l187 sig_type=std_logic lab=td1}
C {lab_pin.sym} 980 2620 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {hold stage: opaque while dn is high, so late holds through the next pulse} 1120 2610 0 0 0.15 0.15 {}
C {pfet.sym} 960 2760 0 0 {name=NPLd6 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 940 2760 0 0 {name=l189 sig_type=std_logic lab=sd}
C {lab_pin.sym} 980 2730 0 1 {name=l190 sig_type=std_logic lab=td1}
C {lab_pin.sym} 980 2790 0 1 {name=l191 sig_type=std_logic lab=td}
C {lab_pin.sym} 980 2760 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {hold stage pull-up; 1 fin} 1120 2750 0 0 0.15 0.15 {}
C {nfet.sym} 960 2900 0 0 {name=NNLd6 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 940 2900 0 0 {name=l193 sig_type=std_logic lab=sd}
C {lab_pin.sym} 980 2870 0 1 {name=l194 sig_type=std_logic lab=td}
C {lab_pin.sym} 980 2930 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2900 0 1 {name=l196 sig_type=std_logic lab=vss}
T {hold stage pull-down: td low = late on the dn side} 1120 2890 0 0 0.15 0.15 {}
T {late = not(rst or (tu and td)): high when either side is late, held low by rst} 1740 1410 0 0 0.25 0.25 {}
C {pfet.sym} 1860 1500 0 0 {name=NPO1 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1840 1500 0 0 {name=l197 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1880 1470 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1530 0 1 {name=l199 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 1880 1500 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {rst side of the AOI; 1 fin (late is a slow flag)} 2020 1490 0 0 0.15 0.15 {}
C {pfet.sym} 1860 1640 0 0 {name=NPO2 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1840 1640 0 0 {name=l201 sig_type=std_logic lab=tu}
C {lab_pin.sym} 1880 1610 0 1 {name=l202 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 1880 1670 0 1 {name=l203 sig_type=std_logic lab=late}
C {lab_pin.sym} 1880 1640 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {late AOI pull-up; 1 fin} 2020 1630 0 0 0.15 0.15 {}
C {pfet.sym} 1860 1780 0 0 {name=NPO3 model=pmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1840 1780 0 0 {name=l205 sig_type=std_logic lab=td}
C {lab_pin.sym} 1880 1750 0 1 {name=l206 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 1880 1810 0 1 {name=l207 sig_type=std_logic lab=late}
C {lab_pin.sym} 1880 1780 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {late AOI pull-up; 1 fin} 2020 1770 0 0 0.15 0.15 {}
C {nfet.sym} 1860 1920 0 0 {name=NNO1 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1840 1920 0 0 {name=l209 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1880 1890 0 1 {name=l210 sig_type=std_logic lab=late}
C {lab_pin.sym} 1880 1950 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1920 0 1 {name=l212 sig_type=std_logic lab=vss}
T {rst holds late low} 2020 1910 0 0 0.15 0.15 {}
C {nfet.sym} 1860 2060 0 0 {name=NNO2 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1840 2060 0 0 {name=l213 sig_type=std_logic lab=tu}
C {lab_pin.sym} 1880 2030 0 1 {name=l214 sig_type=std_logic lab=late}
C {lab_pin.sym} 1880 2090 0 1 {name=l215 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 1880 2060 0 1 {name=l216 sig_type=std_logic lab=vss}
T {late AOI stack; 1 fin} 2020 2050 0 0 0.15 0.15 {}
C {nfet.sym} 1860 2200 0 0 {name=NNO3 model=nmos_rvt nfin=1 m=1}
C {lab_pin.sym} 1840 2200 0 0 {name=l217 sig_type=std_logic lab=td}
C {lab_pin.sym} 1880 2170 0 1 {name=l218 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 1880 2230 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 2200 0 1 {name=l220 sig_type=std_logic lab=vss}
T {late AOI stack; 1 fin} 2020 2190 0 0 0.15 0.15 {}
T {wire load of every local net} 0 5020 0 0 0.25 0.25 {}
C {capa.sym} 0 5100 0 0 {name=CW_xu1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 0 5070 0 1 {name=l221 sig_type=std_logic lab=xu1}
C {lab_pin.sym} 0 5130 0 1 {name=l222 sig_type=std_logic lab=vss}
C {capa.sym} 180 5100 0 0 {name=CW_rsti value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 180 5070 0 1 {name=l223 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 180 5130 0 1 {name=l224 sig_type=std_logic lab=vss}
C {capa.sym} 360 5100 0 0 {name=CW_xu value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 360 5070 0 1 {name=l225 sig_type=std_logic lab=xu}
C {lab_pin.sym} 360 5130 0 1 {name=l226 sig_type=std_logic lab=vss}
C {capa.sym} 540 5100 0 0 {name=CW_yu value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 540 5070 0 1 {name=l227 sig_type=std_logic lab=yu}
C {lab_pin.sym} 540 5130 0 1 {name=l228 sig_type=std_logic lab=vss}
C {capa.sym} 720 5100 0 0 {name=CW_yu1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 720 5070 0 1 {name=l229 sig_type=std_logic lab=yu1}
C {lab_pin.sym} 720 5130 0 1 {name=l230 sig_type=std_logic lab=vss}
C {capa.sym} 900 5100 0 0 {name=CW_xd1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 900 5070 0 1 {name=l231 sig_type=std_logic lab=xd1}
C {lab_pin.sym} 900 5130 0 1 {name=l232 sig_type=std_logic lab=vss}
C {capa.sym} 1080 5100 0 0 {name=CW_xd value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1080 5070 0 1 {name=l233 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1080 5130 0 1 {name=l234 sig_type=std_logic lab=vss}
C {capa.sym} 1260 5100 0 0 {name=CW_yd value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1260 5070 0 1 {name=l235 sig_type=std_logic lab=yd}
C {lab_pin.sym} 1260 5130 0 1 {name=l236 sig_type=std_logic lab=vss}
C {capa.sym} 1440 5100 0 0 {name=CW_yd1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1440 5070 0 1 {name=l237 sig_type=std_logic lab=yd1}
C {lab_pin.sym} 1440 5130 0 1 {name=l238 sig_type=std_logic lab=vss}
C {capa.sym} 1620 5100 0 0 {name=CW_rp1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1620 5070 0 1 {name=l239 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1620 5130 0 1 {name=l240 sig_type=std_logic lab=vss}
C {capa.sym} 0 5240 0 0 {name=CW_rn value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 0 5210 0 1 {name=l241 sig_type=std_logic lab=rn}
C {lab_pin.sym} 0 5270 0 1 {name=l242 sig_type=std_logic lab=vss}
C {capa.sym} 180 5240 0 0 {name=CW_rn1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 180 5210 0 1 {name=l243 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 180 5270 0 1 {name=l244 sig_type=std_logic lab=vss}
C {capa.sym} 360 5240 0 0 {name=CW_rng value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 360 5210 0 1 {name=l245 sig_type=std_logic lab=rng}
C {lab_pin.sym} 360 5270 0 1 {name=l246 sig_type=std_logic lab=vss}
C {capa.sym} 540 5240 0 0 {name=CW_bu value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 540 5210 0 1 {name=l247 sig_type=std_logic lab=bu}
C {lab_pin.sym} 540 5270 0 1 {name=l248 sig_type=std_logic lab=vss}
C {capa.sym} 720 5240 0 0 {name=CW_bdu value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 720 5210 0 1 {name=l249 sig_type=std_logic lab=bdu}
C {lab_pin.sym} 720 5270 0 1 {name=l250 sig_type=std_logic lab=vss}
C {capa.sym} 900 5240 0 0 {name=CW_su value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 900 5210 0 1 {name=l251 sig_type=std_logic lab=su}
C {lab_pin.sym} 900 5270 0 1 {name=l252 sig_type=std_logic lab=vss}
C {capa.sym} 1080 5240 0 0 {name=CW_su1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1080 5210 0 1 {name=l253 sig_type=std_logic lab=su1}
C {lab_pin.sym} 1080 5270 0 1 {name=l254 sig_type=std_logic lab=vss}
C {capa.sym} 1260 5240 0 0 {name=CW_tu1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1260 5210 0 1 {name=l255 sig_type=std_logic lab=tu1}
C {lab_pin.sym} 1260 5270 0 1 {name=l256 sig_type=std_logic lab=vss}
C {capa.sym} 1440 5240 0 0 {name=CW_tu value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1440 5210 0 1 {name=l257 sig_type=std_logic lab=tu}
C {lab_pin.sym} 1440 5270 0 1 {name=l258 sig_type=std_logic lab=vss}
C {capa.sym} 1620 5240 0 0 {name=CW_bd value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1620 5210 0 1 {name=l259 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1620 5270 0 1 {name=l260 sig_type=std_logic lab=vss}
C {capa.sym} 0 5380 0 0 {name=CW_bdd value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 0 5350 0 1 {name=l261 sig_type=std_logic lab=bdd}
C {lab_pin.sym} 0 5410 0 1 {name=l262 sig_type=std_logic lab=vss}
C {capa.sym} 180 5380 0 0 {name=CW_sd value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 180 5350 0 1 {name=l263 sig_type=std_logic lab=sd}
C {lab_pin.sym} 180 5410 0 1 {name=l264 sig_type=std_logic lab=vss}
C {capa.sym} 360 5380 0 0 {name=CW_sd1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 360 5350 0 1 {name=l265 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 360 5410 0 1 {name=l266 sig_type=std_logic lab=vss}
C {capa.sym} 540 5380 0 0 {name=CW_td1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 540 5350 0 1 {name=l267 sig_type=std_logic lab=td1}
C {lab_pin.sym} 540 5410 0 1 {name=l268 sig_type=std_logic lab=vss}
C {capa.sym} 720 5380 0 0 {name=CW_td value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 720 5350 0 1 {name=l269 sig_type=std_logic lab=td}
C {lab_pin.sym} 720 5410 0 1 {name=l270 sig_type=std_logic lab=vss}
C {capa.sym} 900 5380 0 0 {name=CW_lo1 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 900 5350 0 1 {name=l271 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 900 5410 0 1 {name=l272 sig_type=std_logic lab=vss}
C {capa.sym} 1080 5380 0 0 {name=CW_lo2 value=\{0.15f*wire\} m=1}
C {lab_pin.sym} 1080 5350 0 1 {name=l273 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 1080 5410 0 1 {name=l274 sig_type=std_logic lab=vss}
