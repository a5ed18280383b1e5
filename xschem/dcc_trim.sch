v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_trim varactor duty trim} -300 -760 0 0 0.4 0.4 {}
C {ipin.sym} -300 -640 0 0 {name=p1 lab=TRIM6}
C {ipin.sym} -300 -600 0 0 {name=p2 lab=TRIM5}
C {ipin.sym} -300 -560 0 0 {name=p3 lab=TRIM4}
C {ipin.sym} -300 -520 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} -300 -480 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -300 -440 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -300 -400 0 0 {name=p7 lab=TRIM0}
C {iopin.sym} -300 -360 0 0 {name=p8 lab=SP1}
C {iopin.sym} -300 -320 0 0 {name=p9 lab=SP2}
C {iopin.sym} -300 -280 0 0 {name=p10 lab=SN1}
C {iopin.sym} -300 -240 0 0 {name=p11 lab=SN2}
C {iopin.sym} -300 -200 0 0 {name=p12 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p13 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 m=1}
T {2 fins: holds the line against the varactors' charge} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRIM0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TRIMB0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {nmos_lvt.sym} 420 0 0 0 {name=N2 model=nmos_lvt nfin=2 m=1}
T {2 fins: holds the line against the varactors' charge} 460 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=TRIMB0}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=TRIM0}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
C {pmos_lvt.sym} 840 0 0 0 {name=N3 model=pmos_lvt nfin=2 m=1}
T {2 fins: holds the line against the varactors' charge} 880 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=TRIMB0}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=TRIMC0}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
C {nmos_lvt.sym} 1260 0 0 0 {name=N4 model=nmos_lvt nfin=2 m=1}
T {2 fins: holds the line against the varactors' charge} 1300 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=TRIMC0}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=TRIMB0}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
C {pmos_lvt.sym} 1680 0 0 0 {name=N5 model=pmos_lvt nfin=2 m=1}
T {2 fins: holds the line against the varactors' charge} 1720 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=TRIM1}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=TRIMB1}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VDD}
C {nmos_lvt.sym} 2100 0 0 0 {name=N6 model=nmos_lvt nfin=2 m=1}
T {2 fins: holds the line against the varactors' charge} 2140 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=TRIMB1}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=TRIM1}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
C {pmos_lvt.sym} 2520 0 0 0 {name=N7 model=pmos_lvt nfin=2 m=1}
T {2 fins: holds the line against the varactors' charge} 2560 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=TRIMB1}
C {lab_pin.sym} 2540 30 0 0 {name=l27 lab=TRIMC1}
C {lab_pin.sym} 2540 0 0 0 {name=l28 lab=VDD}
C {nmos_lvt.sym} 0 260 0 0 {name=N8 model=nmos_lvt nfin=2 m=1}
T {2 fins: holds the line against the varactors' charge} 40 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 0 {name=l29 lab=TRIMC1}
C {lab_pin.sym} -20 260 0 0 {name=l30 lab=TRIMB1}
C {lab_pin.sym} 20 290 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l32 lab=VSS}
C {pmos_lvt.sym} 420 260 0 0 {name=N9 model=pmos_lvt nfin=2 m=1}
T {2 fins: holds the line against the varactors' charge} 460 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 400 260 0 0 {name=l34 lab=TRIM2}
C {lab_pin.sym} 440 290 0 0 {name=l35 lab=TRIMB2}
C {lab_pin.sym} 440 260 0 0 {name=l36 lab=VDD}
C {nmos_lvt.sym} 840 260 0 0 {name=N10 model=nmos_lvt nfin=2 m=1}
T {2 fins: holds the line against the varactors' charge} 880 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 230 0 0 {name=l37 lab=TRIMB2}
C {lab_pin.sym} 820 260 0 0 {name=l38 lab=TRIM2}
C {lab_pin.sym} 860 290 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 860 260 0 0 {name=l40 lab=VSS}
C {pmos_lvt.sym} 1260 260 0 0 {name=N11 model=pmos_lvt nfin=2 m=1}
T {2 fins: holds the line against the varactors' charge} 1300 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1240 260 0 0 {name=l42 lab=TRIMB2}
C {lab_pin.sym} 1280 290 0 0 {name=l43 lab=TRIMC2}
C {lab_pin.sym} 1280 260 0 0 {name=l44 lab=VDD}
C {nmos_lvt.sym} 1680 260 0 0 {name=N12 model=nmos_lvt nfin=2 m=1}
T {2 fins: holds the line against the varactors' charge} 1720 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 230 0 0 {name=l45 lab=TRIMC2}
C {lab_pin.sym} 1660 260 0 0 {name=l46 lab=TRIMB2}
C {lab_pin.sym} 1700 290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1700 260 0 0 {name=l48 lab=VSS}
C {pmos_lvt.sym} 2100 260 0 0 {name=N13 model=pmos_lvt nfin=4 m=1}
T {4 fins: holds the line against the varactors' charge} 2140 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 230 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 2080 260 0 0 {name=l50 lab=TRIM3}
C {lab_pin.sym} 2120 290 0 0 {name=l51 lab=TRIMB3}
C {lab_pin.sym} 2120 260 0 0 {name=l52 lab=VDD}
C {nmos_lvt.sym} 2520 260 0 0 {name=N14 model=nmos_lvt nfin=4 m=1}
T {4 fins: holds the line against the varactors' charge} 2560 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 230 0 0 {name=l53 lab=TRIMB3}
C {lab_pin.sym} 2500 260 0 0 {name=l54 lab=TRIM3}
C {lab_pin.sym} 2540 290 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2540 260 0 0 {name=l56 lab=VSS}
C {pmos_lvt.sym} 0 520 0 0 {name=N15 model=pmos_lvt nfin=4 m=1}
T {4 fins: holds the line against the varactors' charge} 40 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 490 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l58 lab=TRIMB3}
C {lab_pin.sym} 20 550 0 0 {name=l59 lab=TRIMC3}
C {lab_pin.sym} 20 520 0 0 {name=l60 lab=VDD}
C {nmos_lvt.sym} 420 520 0 0 {name=N16 model=nmos_lvt nfin=4 m=1}
T {4 fins: holds the line against the varactors' charge} 460 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 490 0 0 {name=l61 lab=TRIMC3}
C {lab_pin.sym} 400 520 0 0 {name=l62 lab=TRIMB3}
C {lab_pin.sym} 440 550 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 440 520 0 0 {name=l64 lab=VSS}
C {pmos_lvt.sym} 840 520 0 0 {name=N17 model=pmos_lvt nfin=4 m=1}
T {4 fins: holds the line against the varactors' charge} 880 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 490 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 820 520 0 0 {name=l66 lab=TRIM4}
C {lab_pin.sym} 860 550 0 0 {name=l67 lab=TRIMB4}
C {lab_pin.sym} 860 520 0 0 {name=l68 lab=VDD}
C {nmos_lvt.sym} 1260 520 0 0 {name=N18 model=nmos_lvt nfin=4 m=1}
T {4 fins: holds the line against the varactors' charge} 1300 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 490 0 0 {name=l69 lab=TRIMB4}
C {lab_pin.sym} 1240 520 0 0 {name=l70 lab=TRIM4}
C {lab_pin.sym} 1280 550 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1280 520 0 0 {name=l72 lab=VSS}
C {pmos_lvt.sym} 1680 520 0 0 {name=N19 model=pmos_lvt nfin=4 m=1}
T {4 fins: holds the line against the varactors' charge} 1720 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 490 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1660 520 0 0 {name=l74 lab=TRIMB4}
C {lab_pin.sym} 1700 550 0 0 {name=l75 lab=TRIMC4}
C {lab_pin.sym} 1700 520 0 0 {name=l76 lab=VDD}
C {nmos_lvt.sym} 2100 520 0 0 {name=N20 model=nmos_lvt nfin=4 m=1}
T {4 fins: holds the line against the varactors' charge} 2140 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 490 0 0 {name=l77 lab=TRIMC4}
C {lab_pin.sym} 2080 520 0 0 {name=l78 lab=TRIMB4}
C {lab_pin.sym} 2120 550 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 520 0 0 {name=l80 lab=VSS}
C {pmos_lvt.sym} 2520 520 0 0 {name=N21 model=pmos_lvt nfin=8 m=1}
T {8 fins: holds the line against the varactors' charge} 2560 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 490 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2500 520 0 0 {name=l82 lab=TRIM5}
C {lab_pin.sym} 2540 550 0 0 {name=l83 lab=TRIMB5}
C {lab_pin.sym} 2540 520 0 0 {name=l84 lab=VDD}
C {nmos_lvt.sym} 0 780 0 0 {name=N22 model=nmos_lvt nfin=8 m=1}
T {8 fins: holds the line against the varactors' charge} 40 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 750 0 0 {name=l85 lab=TRIMB5}
C {lab_pin.sym} -20 780 0 0 {name=l86 lab=TRIM5}
C {lab_pin.sym} 20 810 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l88 lab=VSS}
C {pmos_lvt.sym} 420 780 0 0 {name=N23 model=pmos_lvt nfin=8 m=1}
T {8 fins: holds the line against the varactors' charge} 460 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 750 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 400 780 0 0 {name=l90 lab=TRIMB5}
C {lab_pin.sym} 440 810 0 0 {name=l91 lab=TRIMC5}
C {lab_pin.sym} 440 780 0 0 {name=l92 lab=VDD}
C {nmos_lvt.sym} 840 780 0 0 {name=N24 model=nmos_lvt nfin=8 m=1}
T {8 fins: holds the line against the varactors' charge} 880 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 750 0 0 {name=l93 lab=TRIMC5}
C {lab_pin.sym} 820 780 0 0 {name=l94 lab=TRIMB5}
C {lab_pin.sym} 860 810 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 860 780 0 0 {name=l96 lab=VSS}
C {pmos_lvt.sym} 1260 780 0 0 {name=N25 model=pmos_lvt nfin=16 m=1}
T {16 fins: holds the line against the varactors' charge} 1300 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 750 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1240 780 0 0 {name=l98 lab=TRIM6}
C {lab_pin.sym} 1280 810 0 0 {name=l99 lab=TRIMB6}
C {lab_pin.sym} 1280 780 0 0 {name=l100 lab=VDD}
C {nmos_lvt.sym} 1680 780 0 0 {name=N26 model=nmos_lvt nfin=16 m=1}
T {16 fins: holds the line against the varactors' charge} 1720 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 750 0 0 {name=l101 lab=TRIMB6}
C {lab_pin.sym} 1660 780 0 0 {name=l102 lab=TRIM6}
C {lab_pin.sym} 1700 810 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1700 780 0 0 {name=l104 lab=VSS}
C {pmos_lvt.sym} 2100 780 0 0 {name=N27 model=pmos_lvt nfin=16 m=1}
T {16 fins: holds the line against the varactors' charge} 2140 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 750 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2080 780 0 0 {name=l106 lab=TRIMB6}
C {lab_pin.sym} 2120 810 0 0 {name=l107 lab=TRIMC6}
C {lab_pin.sym} 2120 780 0 0 {name=l108 lab=VDD}
C {nmos_lvt.sym} 2520 780 0 0 {name=N28 model=nmos_lvt nfin=16 m=1}
T {16 fins: holds the line against the varactors' charge} 2560 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 750 0 0 {name=l109 lab=TRIMC6}
C {lab_pin.sym} 2500 780 0 0 {name=l110 lab=TRIMB6}
C {lab_pin.sym} 2540 810 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2540 780 0 0 {name=l112 lab=VSS}
C {nmos_lvt.sym} 0 1040 0 0 {name=N29 model=nmos_lvt nfin=2 m=1}
T {2 fins: bit 0 on the first node alone, which weighs a fin 0.3 times the second} 40 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1010 0 0 {name=l113 lab=TRIMB0}
C {lab_pin.sym} -20 1040 0 0 {name=l114 lab=SP1}
C {lab_pin.sym} 20 1070 0 0 {name=l115 lab=TRIMB0}
C {lab_pin.sym} 20 1040 0 0 {name=l116 lab=VSS}
C {nmos_lvt.sym} 420 1040 0 0 {name=N30 model=nmos_lvt nfin=1 m=1}
T {1 fin: half of bit 1, the other half on the second node} 460 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1010 0 0 {name=l117 lab=TRIMB1}
C {lab_pin.sym} 400 1040 0 0 {name=l118 lab=SP1}
C {lab_pin.sym} 440 1070 0 0 {name=l119 lab=TRIMB1}
C {lab_pin.sym} 440 1040 0 0 {name=l120 lab=VSS}
C {nmos_lvt.sym} 840 1040 0 0 {name=N31 model=nmos_lvt nfin=2 m=1}
T {2 fins: half of bit 2, the other half on the second node} 880 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1010 0 0 {name=l121 lab=TRIMB2}
C {lab_pin.sym} 820 1040 0 0 {name=l122 lab=SP1}
C {lab_pin.sym} 860 1070 0 0 {name=l123 lab=TRIMB2}
C {lab_pin.sym} 860 1040 0 0 {name=l124 lab=VSS}
C {nmos_lvt.sym} 1260 1040 0 0 {name=N32 model=nmos_lvt nfin=4 m=1}
T {4 fins: half of bit 3, the other half on the second node} 1300 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1010 0 0 {name=l125 lab=TRIMB3}
C {lab_pin.sym} 1240 1040 0 0 {name=l126 lab=SP1}
C {lab_pin.sym} 1280 1070 0 0 {name=l127 lab=TRIMB3}
C {lab_pin.sym} 1280 1040 0 0 {name=l128 lab=VSS}
C {nmos_lvt.sym} 1680 1040 0 0 {name=N33 model=nmos_lvt nfin=8 m=1}
T {8 fins: half of bit 4, the other half on the second node} 1720 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1010 0 0 {name=l129 lab=TRIMB4}
C {lab_pin.sym} 1660 1040 0 0 {name=l130 lab=SP1}
C {lab_pin.sym} 1700 1070 0 0 {name=l131 lab=TRIMB4}
C {lab_pin.sym} 1700 1040 0 0 {name=l132 lab=VSS}
C {nmos_lvt.sym} 2100 1040 0 0 {name=N34 model=nmos_lvt nfin=16 m=1}
T {16 fins: half of bit 5, the other half on the second node} 2140 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1010 0 0 {name=l133 lab=TRIMB5}
C {lab_pin.sym} 2080 1040 0 0 {name=l134 lab=SP1}
C {lab_pin.sym} 2120 1070 0 0 {name=l135 lab=TRIMB5}
C {lab_pin.sym} 2120 1040 0 0 {name=l136 lab=VSS}
C {nmos_lvt.sym} 2520 1040 0 0 {name=N35 model=nmos_lvt nfin=32 m=1}
T {32 fins: half of bit 6, the other half on the second node} 2560 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1010 0 0 {name=l137 lab=TRIMB6}
C {lab_pin.sym} 2500 1040 0 0 {name=l138 lab=SP1}
C {lab_pin.sym} 2540 1070 0 0 {name=l139 lab=TRIMB6}
C {lab_pin.sym} 2540 1040 0 0 {name=l140 lab=VSS}
C {nmos_lvt.sym} 0 1300 0 0 {name=N36 model=nmos_lvt nfin=1 m=1}
T {1 fin: half of bit 1, the other half on the second node} 40 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1270 0 0 {name=l141 lab=TRIMB1}
C {lab_pin.sym} -20 1300 0 0 {name=l142 lab=SP2}
C {lab_pin.sym} 20 1330 0 0 {name=l143 lab=TRIMB1}
C {lab_pin.sym} 20 1300 0 0 {name=l144 lab=VSS}
C {nmos_lvt.sym} 420 1300 0 0 {name=N37 model=nmos_lvt nfin=2 m=1}
T {2 fins: half of bit 2, the other half on the second node} 460 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1270 0 0 {name=l145 lab=TRIMB2}
C {lab_pin.sym} 400 1300 0 0 {name=l146 lab=SP2}
C {lab_pin.sym} 440 1330 0 0 {name=l147 lab=TRIMB2}
C {lab_pin.sym} 440 1300 0 0 {name=l148 lab=VSS}
C {nmos_lvt.sym} 840 1300 0 0 {name=N38 model=nmos_lvt nfin=4 m=1}
T {4 fins: half of bit 3, the other half on the second node} 880 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1270 0 0 {name=l149 lab=TRIMB3}
C {lab_pin.sym} 820 1300 0 0 {name=l150 lab=SP2}
C {lab_pin.sym} 860 1330 0 0 {name=l151 lab=TRIMB3}
C {lab_pin.sym} 860 1300 0 0 {name=l152 lab=VSS}
C {nmos_lvt.sym} 1260 1300 0 0 {name=N39 model=nmos_lvt nfin=8 m=1}
T {8 fins: half of bit 4, the other half on the second node} 1300 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1270 0 0 {name=l153 lab=TRIMB4}
C {lab_pin.sym} 1240 1300 0 0 {name=l154 lab=SP2}
C {lab_pin.sym} 1280 1330 0 0 {name=l155 lab=TRIMB4}
C {lab_pin.sym} 1280 1300 0 0 {name=l156 lab=VSS}
C {nmos_lvt.sym} 1680 1300 0 0 {name=N40 model=nmos_lvt nfin=16 m=1}
T {16 fins: half of bit 5, the other half on the second node} 1720 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1270 0 0 {name=l157 lab=TRIMB5}
C {lab_pin.sym} 1660 1300 0 0 {name=l158 lab=SP2}
C {lab_pin.sym} 1700 1330 0 0 {name=l159 lab=TRIMB5}
C {lab_pin.sym} 1700 1300 0 0 {name=l160 lab=VSS}
C {nmos_lvt.sym} 2100 1300 0 0 {name=N41 model=nmos_lvt nfin=32 m=1}
T {32 fins: half of bit 6, the other half on the second node} 2140 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1270 0 0 {name=l161 lab=TRIMB6}
C {lab_pin.sym} 2080 1300 0 0 {name=l162 lab=SP2}
C {lab_pin.sym} 2120 1330 0 0 {name=l163 lab=TRIMB6}
C {lab_pin.sym} 2120 1300 0 0 {name=l164 lab=VSS}
C {nmos_lvt.sym} 2520 1300 0 0 {name=N42 model=nmos_lvt nfin=2 m=1}
T {2 fins: bit 0 on the first node alone, which weighs a fin 0.3 times the second} 2560 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1270 0 0 {name=l165 lab=TRIMC0}
C {lab_pin.sym} 2500 1300 0 0 {name=l166 lab=SN1}
C {lab_pin.sym} 2540 1330 0 0 {name=l167 lab=TRIMC0}
C {lab_pin.sym} 2540 1300 0 0 {name=l168 lab=VSS}
C {nmos_lvt.sym} 0 1560 0 0 {name=N43 model=nmos_lvt nfin=1 m=1}
T {1 fin: half of bit 1, the other half on the second node} 40 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1530 0 0 {name=l169 lab=TRIMC1}
C {lab_pin.sym} -20 1560 0 0 {name=l170 lab=SN1}
C {lab_pin.sym} 20 1590 0 0 {name=l171 lab=TRIMC1}
C {lab_pin.sym} 20 1560 0 0 {name=l172 lab=VSS}
C {nmos_lvt.sym} 420 1560 0 0 {name=N44 model=nmos_lvt nfin=2 m=1}
T {2 fins: half of bit 2, the other half on the second node} 460 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1530 0 0 {name=l173 lab=TRIMC2}
C {lab_pin.sym} 400 1560 0 0 {name=l174 lab=SN1}
C {lab_pin.sym} 440 1590 0 0 {name=l175 lab=TRIMC2}
C {lab_pin.sym} 440 1560 0 0 {name=l176 lab=VSS}
C {nmos_lvt.sym} 840 1560 0 0 {name=N45 model=nmos_lvt nfin=4 m=1}
T {4 fins: half of bit 3, the other half on the second node} 880 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1530 0 0 {name=l177 lab=TRIMC3}
C {lab_pin.sym} 820 1560 0 0 {name=l178 lab=SN1}
C {lab_pin.sym} 860 1590 0 0 {name=l179 lab=TRIMC3}
C {lab_pin.sym} 860 1560 0 0 {name=l180 lab=VSS}
C {nmos_lvt.sym} 1260 1560 0 0 {name=N46 model=nmos_lvt nfin=8 m=1}
T {8 fins: half of bit 4, the other half on the second node} 1300 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1530 0 0 {name=l181 lab=TRIMC4}
C {lab_pin.sym} 1240 1560 0 0 {name=l182 lab=SN1}
C {lab_pin.sym} 1280 1590 0 0 {name=l183 lab=TRIMC4}
C {lab_pin.sym} 1280 1560 0 0 {name=l184 lab=VSS}
C {nmos_lvt.sym} 1680 1560 0 0 {name=N47 model=nmos_lvt nfin=16 m=1}
T {16 fins: half of bit 5, the other half on the second node} 1720 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1530 0 0 {name=l185 lab=TRIMC5}
C {lab_pin.sym} 1660 1560 0 0 {name=l186 lab=SN1}
C {lab_pin.sym} 1700 1590 0 0 {name=l187 lab=TRIMC5}
C {lab_pin.sym} 1700 1560 0 0 {name=l188 lab=VSS}
C {nmos_lvt.sym} 2100 1560 0 0 {name=N48 model=nmos_lvt nfin=32 m=1}
T {32 fins: half of bit 6, the other half on the second node} 2140 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1530 0 0 {name=l189 lab=TRIMC6}
C {lab_pin.sym} 2080 1560 0 0 {name=l190 lab=SN1}
C {lab_pin.sym} 2120 1590 0 0 {name=l191 lab=TRIMC6}
C {lab_pin.sym} 2120 1560 0 0 {name=l192 lab=VSS}
C {nmos_lvt.sym} 2520 1560 0 0 {name=N49 model=nmos_lvt nfin=1 m=1}
T {1 fin: half of bit 1, the other half on the second node} 2560 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1530 0 0 {name=l193 lab=TRIMC1}
C {lab_pin.sym} 2500 1560 0 0 {name=l194 lab=SN2}
C {lab_pin.sym} 2540 1590 0 0 {name=l195 lab=TRIMC1}
C {lab_pin.sym} 2540 1560 0 0 {name=l196 lab=VSS}
C {nmos_lvt.sym} 0 1820 0 0 {name=N50 model=nmos_lvt nfin=2 m=1}
T {2 fins: half of bit 2, the other half on the second node} 40 1770 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1790 0 0 {name=l197 lab=TRIMC2}
C {lab_pin.sym} -20 1820 0 0 {name=l198 lab=SN2}
C {lab_pin.sym} 20 1850 0 0 {name=l199 lab=TRIMC2}
C {lab_pin.sym} 20 1820 0 0 {name=l200 lab=VSS}
C {nmos_lvt.sym} 420 1820 0 0 {name=N51 model=nmos_lvt nfin=4 m=1}
T {4 fins: half of bit 3, the other half on the second node} 460 1770 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1790 0 0 {name=l201 lab=TRIMC3}
C {lab_pin.sym} 400 1820 0 0 {name=l202 lab=SN2}
C {lab_pin.sym} 440 1850 0 0 {name=l203 lab=TRIMC3}
C {lab_pin.sym} 440 1820 0 0 {name=l204 lab=VSS}
C {nmos_lvt.sym} 840 1820 0 0 {name=N52 model=nmos_lvt nfin=8 m=1}
T {8 fins: half of bit 4, the other half on the second node} 880 1770 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1790 0 0 {name=l205 lab=TRIMC4}
C {lab_pin.sym} 820 1820 0 0 {name=l206 lab=SN2}
C {lab_pin.sym} 860 1850 0 0 {name=l207 lab=TRIMC4}
C {lab_pin.sym} 860 1820 0 0 {name=l208 lab=VSS}
C {nmos_lvt.sym} 1260 1820 0 0 {name=N53 model=nmos_lvt nfin=16 m=1}
T {16 fins: half of bit 5, the other half on the second node} 1300 1770 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1790 0 0 {name=l209 lab=TRIMC5}
C {lab_pin.sym} 1240 1820 0 0 {name=l210 lab=SN2}
C {lab_pin.sym} 1280 1850 0 0 {name=l211 lab=TRIMC5}
C {lab_pin.sym} 1280 1820 0 0 {name=l212 lab=VSS}
C {nmos_lvt.sym} 1680 1820 0 0 {name=N54 model=nmos_lvt nfin=32 m=1}
T {32 fins: half of bit 6, the other half on the second node} 1720 1770 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1790 0 0 {name=l213 lab=TRIMC6}
C {lab_pin.sym} 1660 1820 0 0 {name=l214 lab=SN2}
C {lab_pin.sym} 1700 1850 0 0 {name=l215 lab=TRIMC6}
C {lab_pin.sym} 1700 1820 0 0 {name=l216 lab=VSS}
C {nmos_lvt.sym} 2100 1820 0 0 {name=N55 model=nmos_lvt nfin=4 m=1}
T {4 fins: always on, center the code-64 duty between ss and ff} 2140 1770 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1790 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 2080 1820 0 0 {name=l218 lab=SN2}
C {lab_pin.sym} 2120 1850 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 2120 1820 0 0 {name=l220 lab=VSS}
C {capa.sym} 2520 1820 0 0 {name=C1 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 1790 0 0 {name=l221 lab=TRIMB0}
C {lab_pin.sym} 2520 1850 0 0 {name=l222 lab=VSS}
C {capa.sym} 0 2080 0 0 {name=C2 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 2050 0 0 {name=l223 lab=TRIMC0}
C {lab_pin.sym} 0 2110 0 0 {name=l224 lab=VSS}
C {capa.sym} 420 2080 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 2050 0 0 {name=l225 lab=TRIMB1}
C {lab_pin.sym} 420 2110 0 0 {name=l226 lab=VSS}
C {capa.sym} 840 2080 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 2050 0 0 {name=l227 lab=TRIMC1}
C {lab_pin.sym} 840 2110 0 0 {name=l228 lab=VSS}
C {capa.sym} 1260 2080 0 0 {name=C5 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 2050 0 0 {name=l229 lab=TRIMB2}
C {lab_pin.sym} 1260 2110 0 0 {name=l230 lab=VSS}
C {capa.sym} 1680 2080 0 0 {name=C6 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 2050 0 0 {name=l231 lab=TRIMC2}
C {lab_pin.sym} 1680 2110 0 0 {name=l232 lab=VSS}
C {capa.sym} 2100 2080 0 0 {name=C7 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 2050 0 0 {name=l233 lab=TRIMB3}
C {lab_pin.sym} 2100 2110 0 0 {name=l234 lab=VSS}
C {capa.sym} 2520 2080 0 0 {name=C8 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 2050 0 0 {name=l235 lab=TRIMC3}
C {lab_pin.sym} 2520 2110 0 0 {name=l236 lab=VSS}
C {capa.sym} 0 2340 0 0 {name=C9 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 2310 0 0 {name=l237 lab=TRIMB4}
C {lab_pin.sym} 0 2370 0 0 {name=l238 lab=VSS}
C {capa.sym} 420 2340 0 0 {name=C10 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 2310 0 0 {name=l239 lab=TRIMC4}
C {lab_pin.sym} 420 2370 0 0 {name=l240 lab=VSS}
C {capa.sym} 840 2340 0 0 {name=C11 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 2310 0 0 {name=l241 lab=TRIMB5}
C {lab_pin.sym} 840 2370 0 0 {name=l242 lab=VSS}
C {capa.sym} 1260 2340 0 0 {name=C12 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 2310 0 0 {name=l243 lab=TRIMC5}
C {lab_pin.sym} 1260 2370 0 0 {name=l244 lab=VSS}
C {capa.sym} 1680 2340 0 0 {name=C13 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 2310 0 0 {name=l245 lab=TRIMB6}
C {lab_pin.sym} 1680 2370 0 0 {name=l246 lab=VSS}
C {capa.sym} 2100 2340 0 0 {name=C14 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 2310 0 0 {name=l247 lab=TRIMC6}
C {lab_pin.sym} 2100 2370 0 0 {name=l248 lab=VSS}
