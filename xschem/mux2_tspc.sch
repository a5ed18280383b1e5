v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux2_tspc, retiming 2:1 mux} -200 -560 0 0 0.4 0.4 {}
T {The mux stacks are sized so that the four edges of Y follow S within a few ps of each other. The two 2-fin clamps keep the inner node of the idle B stack at its rail, because that node would otherwise swing with ym when SB or S turns on and kick lb through the stack's gate capacitance.} -200 -500 0 0 0.2 0.2 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -300 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=S}
C {opin.sym} -100 -400 0 0 {name=p4 lab=Y}
C {iopin.sym} -100 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -200 0 0 {name=p6 lab=VSS}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=12 m=1}
T {12 fins: SB starts the A rise and B fall} 40 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=SB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {pmos_lvt.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=16 m=1}
T {16 fins: SB starts the A rise and B fall} 440 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=S}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=SB}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {pmos_lvt.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=2 m=1}
T {2 fins: stacked pull-up of stage 1} 840 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=a1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {pmos_lvt.sym} 1200 0 0 0 {name=N4 model=pmos_lvt nfin=2 m=1}
T {2 fins: stacked pull-up of stage 1} 1240 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=S}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=ax}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {nmos_lvt.sym} 1600 0 0 0 {name=N5 model=nmos_lvt nfin=1 m=1}
T {1 fin: single pull-down is enough} 1640 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=ax}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=A}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {pmos_lvt.sym} 2000 0 0 0 {name=N6 model=pmos_lvt nfin=1 m=1}
T {1 fin: precharge has half a cycle} 2040 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=S}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=ay}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
C {nmos_lvt.sym} 2400 0 0 0 {name=N7 model=nmos_lvt nfin=2 m=1}
T {2 fins: fast evaluate sets t_cq} 2440 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=ay}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=ax}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=a2}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VSS}
C {nmos_lvt.sym} 2800 0 0 0 {name=N8 model=nmos_lvt nfin=2 m=1}
T {2 fins: clock foot of the evaluate} 2840 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=a2}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=S}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VSS}
C {pmos_lvt.sym} 3200 0 0 0 {name=N9 model=pmos_lvt nfin=2 m=1}
T {2 fins: output pull-up} 3240 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l34 lab=ay}
C {lab_pin.sym} 3220 30 0 0 {name=l35 lab=az}
C {lab_pin.sym} 3220 0 0 0 {name=l36 lab=VDD}
C {nmos_lvt.sym} 3600 0 0 0 {name=N10 model=nmos_lvt nfin=2 m=1}
T {2 fins: clock device next to output} 3640 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 -30 0 0 {name=l37 lab=az}
C {lab_pin.sym} 3580 0 0 0 {name=l38 lab=S}
C {lab_pin.sym} 3620 30 0 0 {name=l39 lab=a3}
C {lab_pin.sym} 3620 0 0 0 {name=l40 lab=VSS}
C {nmos_lvt.sym} 0 300 0 0 {name=N11 model=nmos_lvt nfin=2 m=1}
T {2 fins: stacked data pull-down} 40 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l41 lab=a3}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=ay}
C {lab_pin.sym} 20 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l44 lab=VSS}
C {nmos_lvt.sym} 400 300 0 0 {name=N12 model=nmos_lvt nfin=2 m=1}
T {2 fins: A settles before S falls at ss} 440 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 0 {name=l45 lab=qa}
C {lab_pin.sym} 380 300 0 0 {name=l46 lab=az}
C {lab_pin.sym} 420 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l48 lab=VSS}
C {pmos_lvt.sym} 800 300 0 0 {name=N13 model=pmos_lvt nfin=2 m=1}
T {2 fins: A settles before S falls at ss} 840 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 270 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l50 lab=az}
C {lab_pin.sym} 820 330 0 0 {name=l51 lab=qa}
C {lab_pin.sym} 820 300 0 0 {name=l52 lab=VDD}
C {nmos_lvt.sym} 1200 300 0 0 {name=N14 model=nmos_lvt nfin=2 m=1}
T {2 fins: A settles before S falls at ss} 1240 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 270 0 0 {name=l53 lab=na}
C {lab_pin.sym} 1180 300 0 0 {name=l54 lab=qa}
C {lab_pin.sym} 1220 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l56 lab=VSS}
C {pmos_lvt.sym} 1600 300 0 0 {name=N15 model=pmos_lvt nfin=2 m=1}
T {2 fins: A settles before S falls at ss} 1640 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 270 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l58 lab=qa}
C {lab_pin.sym} 1620 330 0 0 {name=l59 lab=na}
C {lab_pin.sym} 1620 300 0 0 {name=l60 lab=VDD}
C {nmos_lvt.sym} 2000 300 0 0 {name=N16 model=nmos_lvt nfin=4 m=1}
T {4 fins: drives the 10-fin mux inputs} 2040 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 270 0 0 {name=l61 lab=pa}
C {lab_pin.sym} 1980 300 0 0 {name=l62 lab=na}
C {lab_pin.sym} 2020 330 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l64 lab=VSS}
C {pmos_lvt.sym} 2400 300 0 0 {name=N17 model=pmos_lvt nfin=6 m=1}
T {6 fins: drives the 10-fin mux inputs} 2440 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 270 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l66 lab=na}
C {lab_pin.sym} 2420 330 0 0 {name=l67 lab=pa}
C {lab_pin.sym} 2420 300 0 0 {name=l68 lab=VDD}
C {pmos_lvt.sym} 2800 300 0 0 {name=N18 model=pmos_lvt nfin=2 m=1}
T {2 fins: stacked pull-up of stage 1} 2840 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 270 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2780 300 0 0 {name=l70 lab=B}
C {lab_pin.sym} 2820 330 0 0 {name=l71 lab=b1}
C {lab_pin.sym} 2820 300 0 0 {name=l72 lab=VDD}
C {pmos_lvt.sym} 3200 300 0 0 {name=N19 model=pmos_lvt nfin=2 m=1}
T {2 fins: stacked pull-up of stage 1} 3240 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 270 0 0 {name=l73 lab=b1}
C {lab_pin.sym} 3180 300 0 0 {name=l74 lab=S}
C {lab_pin.sym} 3220 330 0 0 {name=l75 lab=bx}
C {lab_pin.sym} 3220 300 0 0 {name=l76 lab=VDD}
C {nmos_lvt.sym} 3600 300 0 0 {name=N20 model=nmos_lvt nfin=1 m=1}
T {1 fin: single pull-down is enough} 3640 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 270 0 0 {name=l77 lab=bx}
C {lab_pin.sym} 3580 300 0 0 {name=l78 lab=B}
C {lab_pin.sym} 3620 330 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 3620 300 0 0 {name=l80 lab=VSS}
C {pmos_lvt.sym} 0 600 0 0 {name=N21 model=pmos_lvt nfin=1 m=1}
T {1 fin: precharge has half a cycle} 40 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=S}
C {lab_pin.sym} 20 630 0 0 {name=l83 lab=by}
C {lab_pin.sym} 20 600 0 0 {name=l84 lab=VDD}
C {nmos_lvt.sym} 400 600 0 0 {name=N22 model=nmos_lvt nfin=2 m=1}
T {2 fins: fast evaluate sets t_cq} 440 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l85 lab=by}
C {lab_pin.sym} 380 600 0 0 {name=l86 lab=bx}
C {lab_pin.sym} 420 630 0 0 {name=l87 lab=b2}
C {lab_pin.sym} 420 600 0 0 {name=l88 lab=VSS}
C {nmos_lvt.sym} 800 600 0 0 {name=N23 model=nmos_lvt nfin=2 m=1}
T {2 fins: clock foot of the evaluate} 840 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l89 lab=b2}
C {lab_pin.sym} 780 600 0 0 {name=l90 lab=S}
C {lab_pin.sym} 820 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l92 lab=VSS}
C {pmos_lvt.sym} 1200 600 0 0 {name=N24 model=pmos_lvt nfin=2 m=1}
T {2 fins: output pull-up} 1240 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l94 lab=by}
C {lab_pin.sym} 1220 630 0 0 {name=l95 lab=bz}
C {lab_pin.sym} 1220 600 0 0 {name=l96 lab=VDD}
C {nmos_lvt.sym} 1600 600 0 0 {name=N25 model=nmos_lvt nfin=2 m=1}
T {2 fins: clock device next to output} 1640 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 0 {name=l97 lab=bz}
C {lab_pin.sym} 1580 600 0 0 {name=l98 lab=S}
C {lab_pin.sym} 1620 630 0 0 {name=l99 lab=b3}
C {lab_pin.sym} 1620 600 0 0 {name=l100 lab=VSS}
C {nmos_lvt.sym} 2000 600 0 0 {name=N26 model=nmos_lvt nfin=2 m=1}
T {2 fins: stacked data pull-down} 2040 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 570 0 0 {name=l101 lab=b3}
C {lab_pin.sym} 1980 600 0 0 {name=l102 lab=by}
C {lab_pin.sym} 2020 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l104 lab=VSS}
C {nmos_lvt.sym} 2400 600 0 0 {name=N27 model=nmos_lvt nfin=1 m=1}
T {1 fin: light load on the dynamic node} 2440 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 570 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 2380 600 0 0 {name=l106 lab=bz}
C {lab_pin.sym} 2420 630 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l108 lab=VSS}
C {pmos_lvt.sym} 2800 600 0 0 {name=N28 model=pmos_lvt nfin=1 m=1}
T {1 fin: light load on the dynamic node} 2840 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 570 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 2780 600 0 0 {name=l110 lab=bz}
C {lab_pin.sym} 2820 630 0 0 {name=l111 lab=qb}
C {lab_pin.sym} 2820 600 0 0 {name=l112 lab=VDD}
C {nmos_lvt.sym} 3200 600 0 0 {name=N29 model=nmos_lvt nfin=1 m=1}
T {1 fin: drives the latch input only} 3240 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 570 0 0 {name=l113 lab=nb}
C {lab_pin.sym} 3180 600 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 3220 630 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 3220 600 0 0 {name=l116 lab=VSS}
C {pmos_lvt.sym} 3600 600 0 0 {name=N30 model=pmos_lvt nfin=1 m=1}
T {1 fin: drives the latch input only} 3640 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 570 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 3580 600 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 3620 630 0 0 {name=l119 lab=nb}
C {lab_pin.sym} 3620 600 0 0 {name=l120 lab=VDD}
C {pmos_lvt.sym} 0 900 0 0 {name=N31 model=pmos_lvt nfin=3 m=1}
T {3 fins: lb drives the 18-fin mux inputs} 40 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 870 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l122 lab=nb}
C {lab_pin.sym} 20 930 0 0 {name=l123 lab=l1}
C {lab_pin.sym} 20 900 0 0 {name=l124 lab=VDD}
C {pmos_lvt.sym} 400 900 0 0 {name=N32 model=pmos_lvt nfin=3 m=1}
T {3 fins: lb drives the 18-fin mux inputs} 440 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 870 0 0 {name=l125 lab=l1}
C {lab_pin.sym} 380 900 0 0 {name=l126 lab=S}
C {lab_pin.sym} 420 930 0 0 {name=l127 lab=lb}
C {lab_pin.sym} 420 900 0 0 {name=l128 lab=VDD}
C {nmos_lvt.sym} 800 900 0 0 {name=N33 model=nmos_lvt nfin=2 m=1}
T {2 fins: lb drives the 18-fin mux inputs} 840 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 870 0 0 {name=l129 lab=lb}
C {lab_pin.sym} 780 900 0 0 {name=l130 lab=SB}
C {lab_pin.sym} 820 930 0 0 {name=l131 lab=l2}
C {lab_pin.sym} 820 900 0 0 {name=l132 lab=VSS}
C {nmos_lvt.sym} 1200 900 0 0 {name=N34 model=nmos_lvt nfin=2 m=1}
T {2 fins: lb drives the 18-fin mux inputs} 1240 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 870 0 0 {name=l133 lab=l2}
C {lab_pin.sym} 1180 900 0 0 {name=l134 lab=nb}
C {lab_pin.sym} 1220 930 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l136 lab=VSS}
C {nmos_lvt.sym} 1600 900 0 0 {name=N35 model=nmos_lvt nfin=1 m=1}
T {1 fin: feedback inverter only} 1640 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 870 0 0 {name=l137 lab=lq}
C {lab_pin.sym} 1580 900 0 0 {name=l138 lab=lb}
C {lab_pin.sym} 1620 930 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1620 900 0 0 {name=l140 lab=VSS}
C {pmos_lvt.sym} 2000 900 0 0 {name=N36 model=pmos_lvt nfin=1 m=1}
T {1 fin: feedback inverter only} 2040 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 870 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l142 lab=lb}
C {lab_pin.sym} 2020 930 0 0 {name=l143 lab=lq}
C {lab_pin.sym} 2020 900 0 0 {name=l144 lab=VDD}
C {pmos_lvt.sym} 2400 900 0 0 {name=N37 model=pmos_lvt nfin=1 m=1}
T {1 fin: keeper, off while open} 2440 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 870 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 2380 900 0 0 {name=l146 lab=lq}
C {lab_pin.sym} 2420 930 0 0 {name=l147 lab=l3}
C {lab_pin.sym} 2420 900 0 0 {name=l148 lab=VDD}
C {pmos_lvt.sym} 2800 900 0 0 {name=N38 model=pmos_lvt nfin=1 m=1}
T {1 fin: keeper, off while open} 2840 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 870 0 0 {name=l149 lab=l3}
C {lab_pin.sym} 2780 900 0 0 {name=l150 lab=SB}
C {lab_pin.sym} 2820 930 0 0 {name=l151 lab=lb}
C {lab_pin.sym} 2820 900 0 0 {name=l152 lab=VDD}
C {nmos_lvt.sym} 3200 900 0 0 {name=N39 model=nmos_lvt nfin=1 m=1}
T {1 fin: keeper, off while open} 3240 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 870 0 0 {name=l153 lab=lb}
C {lab_pin.sym} 3180 900 0 0 {name=l154 lab=S}
C {lab_pin.sym} 3220 930 0 0 {name=l155 lab=l4}
C {lab_pin.sym} 3220 900 0 0 {name=l156 lab=VSS}
C {nmos_lvt.sym} 3600 900 0 0 {name=N40 model=nmos_lvt nfin=1 m=1}
T {1 fin: keeper, off while open} 3640 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 870 0 0 {name=l157 lab=l4}
C {lab_pin.sym} 3580 900 0 0 {name=l158 lab=lq}
C {lab_pin.sym} 3620 930 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 3620 900 0 0 {name=l160 lab=VSS}
C {pmos_lvt.sym} 0 1200 0 0 {name=N41 model=pmos_lvt nfin=10 m=1}
T {10 fins: A fall follows S alone} 40 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l162 lab=pa}
C {lab_pin.sym} 20 1230 0 0 {name=l163 lab=m1}
C {lab_pin.sym} 20 1200 0 0 {name=l164 lab=VDD}
C {pmos_lvt.sym} 400 1200 0 0 {name=N42 model=pmos_lvt nfin=10 m=1}
T {10 fins: A fall follows S alone} 440 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1170 0 0 {name=l165 lab=m1}
C {lab_pin.sym} 380 1200 0 0 {name=l166 lab=S}
C {lab_pin.sym} 420 1230 0 0 {name=l167 lab=ym}
C {lab_pin.sym} 420 1200 0 0 {name=l168 lab=VDD}
C {nmos_lvt.sym} 800 1200 0 0 {name=N43 model=nmos_lvt nfin=10 m=1}
T {10 fins: stacked pull-down of ym} 840 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 0 {name=l169 lab=ym}
C {lab_pin.sym} 780 1200 0 0 {name=l170 lab=SB}
C {lab_pin.sym} 820 1230 0 0 {name=l171 lab=m2}
C {lab_pin.sym} 820 1200 0 0 {name=l172 lab=VSS}
C {nmos_lvt.sym} 1200 1200 0 0 {name=N44 model=nmos_lvt nfin=10 m=1}
T {10 fins: stacked pull-down of ym} 1240 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l173 lab=m2}
C {lab_pin.sym} 1180 1200 0 0 {name=l174 lab=pa}
C {lab_pin.sym} 1220 1230 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l176 lab=VSS}
C {pmos_lvt.sym} 1600 1200 0 0 {name=N45 model=pmos_lvt nfin=18 m=1}
T {18 fins: B fall, the slowest edge} 1640 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l178 lab=lb}
C {lab_pin.sym} 1620 1230 0 0 {name=l179 lab=m3}
C {lab_pin.sym} 1620 1200 0 0 {name=l180 lab=VDD}
C {pmos_lvt.sym} 2000 1200 0 0 {name=N46 model=pmos_lvt nfin=18 m=1}
T {18 fins: B fall, the slowest edge} 2040 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1170 0 0 {name=l181 lab=m3}
C {lab_pin.sym} 1980 1200 0 0 {name=l182 lab=SB}
C {lab_pin.sym} 2020 1230 0 0 {name=l183 lab=ym}
C {lab_pin.sym} 2020 1200 0 0 {name=l184 lab=VDD}
C {nmos_lvt.sym} 2400 1200 0 0 {name=N47 model=nmos_lvt nfin=6 m=1}
T {6 fins: B rise follows S alone} 2440 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 1170 0 0 {name=l185 lab=ym}
C {lab_pin.sym} 2380 1200 0 0 {name=l186 lab=S}
C {lab_pin.sym} 2420 1230 0 0 {name=l187 lab=m4}
C {lab_pin.sym} 2420 1200 0 0 {name=l188 lab=VSS}
C {nmos_lvt.sym} 2800 1200 0 0 {name=N48 model=nmos_lvt nfin=6 m=1}
T {6 fins: B rise follows S alone} 2840 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 1170 0 0 {name=l189 lab=m4}
C {lab_pin.sym} 2780 1200 0 0 {name=l190 lab=lb}
C {lab_pin.sym} 2820 1230 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2820 1200 0 0 {name=l192 lab=VSS}
C {nmos_lvt.sym} 3200 1200 0 0 {name=N49 model=nmos_lvt nfin=14 m=1}
T {14 fins: latch input plus 4 fF of doubled wire} 3240 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 1170 0 0 {name=l193 lab=Y}
C {lab_pin.sym} 3180 1200 0 0 {name=l194 lab=ym}
C {lab_pin.sym} 3220 1230 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 3220 1200 0 0 {name=l196 lab=VSS}
C {pmos_lvt.sym} 3600 1200 0 0 {name=N50 model=pmos_lvt nfin=22 m=1}
T {22 fins: evens the rise and fall} 3640 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 1170 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 3580 1200 0 0 {name=l198 lab=ym}
C {lab_pin.sym} 3620 1230 0 0 {name=l199 lab=Y}
C {lab_pin.sym} 3620 1200 0 0 {name=l200 lab=VDD}
C {nmos_lvt.sym} 0 1500 0 0 {name=N51 model=nmos_lvt nfin=2 m=1}
T {2 fins: holds m3 low while lb is high} 40 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1470 0 0 {name=l201 lab=m3}
C {lab_pin.sym} -20 1500 0 0 {name=l202 lab=lb}
C {lab_pin.sym} 20 1530 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l204 lab=VSS}
C {pmos_lvt.sym} 400 1500 0 0 {name=N52 model=pmos_lvt nfin=2 m=1}
T {2 fins: holds m4 high while lb is low} 440 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1470 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 380 1500 0 0 {name=l206 lab=lb}
C {lab_pin.sym} 420 1530 0 0 {name=l207 lab=m4}
C {lab_pin.sym} 420 1500 0 0 {name=l208 lab=VDD}
C {capa.sym} 0 2000 0 0 {name=C1 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 1970 0 0 {name=l209 lab=SB}
C {lab_pin.sym} 0 2030 0 0 {name=l210 lab=VSS}
C {capa.sym} 200 2000 0 0 {name=C2 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 200 1970 0 0 {name=l211 lab=a1}
C {lab_pin.sym} 200 2030 0 0 {name=l212 lab=VSS}
C {capa.sym} 400 2000 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 400 1970 0 0 {name=l213 lab=ax}
C {lab_pin.sym} 400 2030 0 0 {name=l214 lab=VSS}
C {capa.sym} 600 2000 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 600 1970 0 0 {name=l215 lab=ay}
C {lab_pin.sym} 600 2030 0 0 {name=l216 lab=VSS}
C {capa.sym} 800 2000 0 0 {name=C5 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 800 1970 0 0 {name=l217 lab=a2}
C {lab_pin.sym} 800 2030 0 0 {name=l218 lab=VSS}
C {capa.sym} 1000 2000 0 0 {name=C6 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1000 1970 0 0 {name=l219 lab=az}
C {lab_pin.sym} 1000 2030 0 0 {name=l220 lab=VSS}
C {capa.sym} 1200 2000 0 0 {name=C7 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1200 1970 0 0 {name=l221 lab=a3}
C {lab_pin.sym} 1200 2030 0 0 {name=l222 lab=VSS}
C {capa.sym} 1400 2000 0 0 {name=C8 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1400 1970 0 0 {name=l223 lab=qa}
C {lab_pin.sym} 1400 2030 0 0 {name=l224 lab=VSS}
C {capa.sym} 1600 2000 0 0 {name=C9 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1600 1970 0 0 {name=l225 lab=na}
C {lab_pin.sym} 1600 2030 0 0 {name=l226 lab=VSS}
C {capa.sym} 1800 2000 0 0 {name=C10 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1800 1970 0 0 {name=l227 lab=pa}
C {lab_pin.sym} 1800 2030 0 0 {name=l228 lab=VSS}
C {capa.sym} 2000 2000 0 0 {name=C11 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2000 1970 0 0 {name=l229 lab=b1}
C {lab_pin.sym} 2000 2030 0 0 {name=l230 lab=VSS}
C {capa.sym} 2200 2000 0 0 {name=C12 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2200 1970 0 0 {name=l231 lab=bx}
C {lab_pin.sym} 2200 2030 0 0 {name=l232 lab=VSS}
C {capa.sym} 2400 2000 0 0 {name=C13 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2400 1970 0 0 {name=l233 lab=by}
C {lab_pin.sym} 2400 2030 0 0 {name=l234 lab=VSS}
C {capa.sym} 2600 2000 0 0 {name=C14 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2600 1970 0 0 {name=l235 lab=b2}
C {lab_pin.sym} 2600 2030 0 0 {name=l236 lab=VSS}
C {capa.sym} 2800 2000 0 0 {name=C15 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2800 1970 0 0 {name=l237 lab=bz}
C {lab_pin.sym} 2800 2030 0 0 {name=l238 lab=VSS}
C {capa.sym} 0 2200 0 0 {name=C16 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 2170 0 0 {name=l239 lab=b3}
C {lab_pin.sym} 0 2230 0 0 {name=l240 lab=VSS}
C {capa.sym} 200 2200 0 0 {name=C17 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 200 2170 0 0 {name=l241 lab=qb}
C {lab_pin.sym} 200 2230 0 0 {name=l242 lab=VSS}
C {capa.sym} 400 2200 0 0 {name=C18 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 400 2170 0 0 {name=l243 lab=nb}
C {lab_pin.sym} 400 2230 0 0 {name=l244 lab=VSS}
C {capa.sym} 600 2200 0 0 {name=C19 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 600 2170 0 0 {name=l245 lab=l1}
C {lab_pin.sym} 600 2230 0 0 {name=l246 lab=VSS}
C {capa.sym} 800 2200 0 0 {name=C20 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 800 2170 0 0 {name=l247 lab=lb}
C {lab_pin.sym} 800 2230 0 0 {name=l248 lab=VSS}
C {capa.sym} 1000 2200 0 0 {name=C21 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1000 2170 0 0 {name=l249 lab=l2}
C {lab_pin.sym} 1000 2230 0 0 {name=l250 lab=VSS}
C {capa.sym} 1200 2200 0 0 {name=C22 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1200 2170 0 0 {name=l251 lab=lq}
C {lab_pin.sym} 1200 2230 0 0 {name=l252 lab=VSS}
C {capa.sym} 1400 2200 0 0 {name=C23 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1400 2170 0 0 {name=l253 lab=l3}
C {lab_pin.sym} 1400 2230 0 0 {name=l254 lab=VSS}
C {capa.sym} 1600 2200 0 0 {name=C24 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1600 2170 0 0 {name=l255 lab=l4}
C {lab_pin.sym} 1600 2230 0 0 {name=l256 lab=VSS}
C {capa.sym} 1800 2200 0 0 {name=C25 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1800 2170 0 0 {name=l257 lab=m1}
C {lab_pin.sym} 1800 2230 0 0 {name=l258 lab=VSS}
C {capa.sym} 2000 2200 0 0 {name=C26 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2000 2170 0 0 {name=l259 lab=ym}
C {lab_pin.sym} 2000 2230 0 0 {name=l260 lab=VSS}
C {capa.sym} 2200 2200 0 0 {name=C27 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2200 2170 0 0 {name=l261 lab=m2}
C {lab_pin.sym} 2200 2230 0 0 {name=l262 lab=VSS}
C {capa.sym} 2400 2200 0 0 {name=C28 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2400 2170 0 0 {name=l263 lab=m3}
C {lab_pin.sym} 2400 2230 0 0 {name=l264 lab=VSS}
C {capa.sym} 2600 2200 0 0 {name=C29 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2600 2170 0 0 {name=l265 lab=m4}
C {lab_pin.sym} 2600 2230 0 0 {name=l266 lab=VSS}
C {capa.sym} 2800 2200 0 0 {name=C30 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2800 2170 0 0 {name=l267 lab=Y}
C {lab_pin.sym} 2800 2230 0 0 {name=l268 lab=VSS}
T {wire load on every driven net} 0 1900 0 0 0.2 0.2 {}
