v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm clocked comparator} -300 -440 0 0 0.4 0.4 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -320 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -240 0 0 {name=p4 lab=OUT}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=VSS}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=24 m=1}
T {24 fins: tail, fast discharge of the pair} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {nmos_lvt.sym} 420 0 0 0 {name=N2 model=nmos_lvt nfin=60 m=1}
T {60 fins: offset about 4 mV sigma} 460 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
C {nmos_lvt.sym} 840 0 0 0 {name=N3 model=nmos_lvt nfin=60 m=1}
T {60 fins: offset about 4 mV sigma} 880 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
C {nmos_lvt.sym} 1260 0 0 0 {name=N4 model=nmos_lvt nfin=8 m=1}
T {8 fins: regenerative pair} 1300 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=X}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
C {nmos_lvt.sym} 1680 0 0 0 {name=N5 model=nmos_lvt nfin=8 m=1}
T {8 fins: regenerative pair} 1720 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=OUTP}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
C {pmos_lvt.sym} 2100 0 0 0 {name=N6 model=pmos_lvt nfin=8 m=1}
T {8 fins: regenerative pair} 2140 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=OUTN}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VDD}
C {pmos_lvt.sym} 2520 0 0 0 {name=N7 model=pmos_lvt nfin=8 m=1}
T {8 fins: regenerative pair} 2560 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 2540 30 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 2540 0 0 0 {name=l28 lab=VDD}
C {pmos_lvt.sym} 2940 0 0 0 {name=N8 model=pmos_lvt nfin=4 m=1}
T {4 fins: reset while CLK is low} 2980 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2920 0 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 2960 30 0 0 {name=l31 lab=OUTP}
C {lab_pin.sym} 2960 0 0 0 {name=l32 lab=VDD}
C {pmos_lvt.sym} 0 260 0 0 {name=N9 model=pmos_lvt nfin=4 m=1}
T {4 fins: reset while CLK is low} 40 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=OUTN}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VDD}
C {pmos_lvt.sym} 420 260 0 0 {name=N10 model=pmos_lvt nfin=4 m=1}
T {4 fins: reset while CLK is low} 460 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 230 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 400 260 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 440 290 0 0 {name=l39 lab=X}
C {lab_pin.sym} 440 260 0 0 {name=l40 lab=VDD}
C {pmos_lvt.sym} 840 260 0 0 {name=N11 model=pmos_lvt nfin=4 m=1}
T {4 fins: reset while CLK is low} 880 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 260 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 860 290 0 0 {name=l43 lab=Y}
C {lab_pin.sym} 860 260 0 0 {name=l44 lab=VDD}
C {pmos_lvt.sym} 1260 260 0 0 {name=N12 model=pmos_lvt nfin=2 m=1}
T {2 fins: equal load on OUTP whatever the latch holds} 1300 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 230 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1240 260 0 0 {name=l46 lab=OUTP}
C {lab_pin.sym} 1280 290 0 0 {name=l47 lab=SETP}
C {lab_pin.sym} 1280 260 0 0 {name=l48 lab=VDD}
C {nmos_lvt.sym} 1680 260 0 0 {name=N13 model=nmos_lvt nfin=2 m=1}
T {2 fins: buffer} 1720 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 230 0 0 {name=l49 lab=SETP}
C {lab_pin.sym} 1660 260 0 0 {name=l50 lab=OUTP}
C {lab_pin.sym} 1700 290 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1700 260 0 0 {name=l52 lab=VSS}
C {pmos_lvt.sym} 2100 260 0 0 {name=N14 model=pmos_lvt nfin=2 m=1}
T {2 fins: equal load on OUTN whatever the latch holds} 2140 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 230 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 2080 260 0 0 {name=l54 lab=OUTN}
C {lab_pin.sym} 2120 290 0 0 {name=l55 lab=SETN}
C {lab_pin.sym} 2120 260 0 0 {name=l56 lab=VDD}
C {nmos_lvt.sym} 2520 260 0 0 {name=N15 model=nmos_lvt nfin=2 m=1}
T {2 fins: buffer} 2560 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 230 0 0 {name=l57 lab=SETN}
C {lab_pin.sym} 2500 260 0 0 {name=l58 lab=OUTN}
C {lab_pin.sym} 2540 290 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2540 260 0 0 {name=l60 lab=VSS}
C {pmos_lvt.sym} 2940 260 0 0 {name=N16 model=pmos_lvt nfin=4 m=1}
T {4 fins: NOR latch, series pull-up} 2980 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 230 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2920 260 0 0 {name=l62 lab=SETN}
C {lab_pin.sym} 2960 290 0 0 {name=l63 lab=QP}
C {lab_pin.sym} 2960 260 0 0 {name=l64 lab=VDD}
C {pmos_lvt.sym} 0 520 0 0 {name=N17 model=pmos_lvt nfin=4 m=1}
T {4 fins: NOR latch, series pull-up} 40 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 490 0 0 {name=l65 lab=QP}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 20 550 0 0 {name=l67 lab=Q}
C {lab_pin.sym} 20 520 0 0 {name=l68 lab=VDD}
C {nmos_lvt.sym} 420 520 0 0 {name=N18 model=nmos_lvt nfin=2 m=1}
T {2 fins: NOR latch} 460 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 490 0 0 {name=l69 lab=Q}
C {lab_pin.sym} 400 520 0 0 {name=l70 lab=SETN}
C {lab_pin.sym} 440 550 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 440 520 0 0 {name=l72 lab=VSS}
C {nmos_lvt.sym} 840 520 0 0 {name=N19 model=nmos_lvt nfin=2 m=1}
T {2 fins: NOR latch} 880 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 490 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 820 520 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 860 550 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 860 520 0 0 {name=l76 lab=VSS}
C {pmos_lvt.sym} 1260 520 0 0 {name=N20 model=pmos_lvt nfin=4 m=1}
T {4 fins: NOR latch, series pull-up} 1300 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 490 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1240 520 0 0 {name=l78 lab=SETP}
C {lab_pin.sym} 1280 550 0 0 {name=l79 lab=QBP}
C {lab_pin.sym} 1280 520 0 0 {name=l80 lab=VDD}
C {pmos_lvt.sym} 1680 520 0 0 {name=N21 model=pmos_lvt nfin=4 m=1}
T {4 fins: NOR latch, series pull-up} 1720 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 490 0 0 {name=l81 lab=QBP}
C {lab_pin.sym} 1660 520 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 1700 550 0 0 {name=l83 lab=QB}
C {lab_pin.sym} 1700 520 0 0 {name=l84 lab=VDD}
C {nmos_lvt.sym} 2100 520 0 0 {name=N22 model=nmos_lvt nfin=2 m=1}
T {2 fins: NOR latch} 2140 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 490 0 0 {name=l85 lab=QB}
C {lab_pin.sym} 2080 520 0 0 {name=l86 lab=SETP}
C {lab_pin.sym} 2120 550 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2120 520 0 0 {name=l88 lab=VSS}
C {nmos_lvt.sym} 2520 520 0 0 {name=N23 model=nmos_lvt nfin=2 m=1}
T {2 fins: NOR latch} 2560 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 490 0 0 {name=l89 lab=QB}
C {lab_pin.sym} 2500 520 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 2540 550 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2540 520 0 0 {name=l92 lab=VSS}
C {pmos_lvt.sym} 2940 520 0 0 {name=N24 model=pmos_lvt nfin=4 m=1}
T {4 fins: drives the wire to the logic} 2980 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 490 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2920 520 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 2960 550 0 0 {name=l95 lab=OUT}
C {lab_pin.sym} 2960 520 0 0 {name=l96 lab=VDD}
C {nmos_lvt.sym} 0 780 0 0 {name=N25 model=nmos_lvt nfin=4 m=1}
T {4 fins: drives the wire to the logic} 40 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 750 0 0 {name=l97 lab=OUT}
C {lab_pin.sym} -20 780 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 20 810 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l100 lab=VSS}
C {pmos_lvt.sym} 420 780 0 0 {name=N26 model=pmos_lvt nfin=4 m=1}
T {4 fins: dummy, loads Q as OUT loads QB} 460 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 750 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 400 780 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 440 810 0 0 {name=l103 lab=QD}
C {lab_pin.sym} 440 780 0 0 {name=l104 lab=VDD}
C {nmos_lvt.sym} 840 780 0 0 {name=N27 model=nmos_lvt nfin=4 m=1}
T {4 fins: dummy load} 880 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 750 0 0 {name=l105 lab=QD}
C {lab_pin.sym} 820 780 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 860 810 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 860 780 0 0 {name=l108 lab=VSS}
C {capa.sym} 1260 780 0 0 {name=C1 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 750 0 0 {name=l109 lab=TAIL}
C {lab_pin.sym} 1260 810 0 0 {name=l110 lab=VSS}
C {capa.sym} 1680 780 0 0 {name=C2 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 750 0 0 {name=l111 lab=X}
C {lab_pin.sym} 1680 810 0 0 {name=l112 lab=VSS}
C {capa.sym} 2100 780 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 750 0 0 {name=l113 lab=Y}
C {lab_pin.sym} 2100 810 0 0 {name=l114 lab=VSS}
C {capa.sym} 2520 780 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 750 0 0 {name=l115 lab=OUTP}
C {lab_pin.sym} 2520 810 0 0 {name=l116 lab=VSS}
C {capa.sym} 2940 780 0 0 {name=C5 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2940 750 0 0 {name=l117 lab=OUTN}
C {lab_pin.sym} 2940 810 0 0 {name=l118 lab=VSS}
C {capa.sym} 0 1040 0 0 {name=C6 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 1010 0 0 {name=l119 lab=SETP}
C {lab_pin.sym} 0 1070 0 0 {name=l120 lab=VSS}
C {capa.sym} 420 1040 0 0 {name=C7 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 1010 0 0 {name=l121 lab=SETN}
C {lab_pin.sym} 420 1070 0 0 {name=l122 lab=VSS}
C {capa.sym} 840 1040 0 0 {name=C8 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 1010 0 0 {name=l123 lab=QP}
C {lab_pin.sym} 840 1070 0 0 {name=l124 lab=VSS}
C {capa.sym} 1260 1040 0 0 {name=C9 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 1010 0 0 {name=l125 lab=QBP}
C {lab_pin.sym} 1260 1070 0 0 {name=l126 lab=VSS}
C {capa.sym} 1680 1040 0 0 {name=C10 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 1010 0 0 {name=l127 lab=Q}
C {lab_pin.sym} 1680 1070 0 0 {name=l128 lab=VSS}
C {capa.sym} 2100 1040 0 0 {name=C11 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 1010 0 0 {name=l129 lab=QB}
C {lab_pin.sym} 2100 1070 0 0 {name=l130 lab=VSS}
C {capa.sym} 2520 1040 0 0 {name=C12 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 1010 0 0 {name=l131 lab=OUT}
C {lab_pin.sym} 2520 1070 0 0 {name=l132 lab=VSS}
C {capa.sym} 2940 1040 0 0 {name=C13 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2940 1010 0 0 {name=l133 lab=QD}
C {lab_pin.sym} 2940 1070 0 0 {name=l134 lab=VSS}
