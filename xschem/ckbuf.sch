v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -440 0 0 {name=p1 lab=CKP}
C {ipin.sym} -300 -480 0 0 {name=p2 lab=CKN}
C {opin.sym} -300 -520 0 0 {name=p3 lab=CK}
C {opin.sym} -300 -560 0 0 {name=p4 lab=CKB}
C {opin.sym} -300 -600 0 0 {name=p5 lab=SP1}
C {opin.sym} -300 -640 0 0 {name=p6 lab=SP2}
C {opin.sym} -300 -680 0 0 {name=p7 lab=SN1}
C {opin.sym} -300 -720 0 0 {name=p8 lab=SN2}
C {iopin.sym} -300 -760 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -800 0 0 {name=p10 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=28 m=1}
T {28 fins: the resistor, not the pmos, sets the slow rise at ss} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CKP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SP1U}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {res.sym} 420 0 0 0 {name=R1 m=1 value="\{1.25k*rscale\}"}
T {1.25k: slow rise, sets the weight of a varactor fin} 460 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=SP1U}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=SP1}
C {nmos_lvt.sym} 840 0 0 0 {name=N2 model=nmos_lvt nfin=12 m=1}
T {12 fins: fast fall, settles with every varactor on} 880 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 -30 0 0 {name=l7 lab=SP1}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=CKP}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=VSS}
C {pmos_lvt.sym} 1260 0 0 0 {name=N3 model=pmos_lvt nfin=16 m=1}
T {16 fins: fast rise, reads the slow rise late so varactors weigh more} 1300 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=SP1}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=SP2}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=VDD}
C {res.sym} 1680 0 0 0 {name=R2 m=1 value="\{1.9k*rscale\}"}
T {1.9k: slow fall, most of the trim's weight} 1720 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 -30 0 0 {name=l15 lab=SP2}
C {lab_pin.sym} 1680 30 0 0 {name=l16 lab=SP2D}
C {nmos_lvt.sym} 2100 0 0 0 {name=N4 model=nmos_lvt nfin=16 m=1}
T {16 fins: small against the resistor at ss, so R sets the step} 2140 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l17 lab=SP2D}
C {lab_pin.sym} 2080 0 0 0 {name=l18 lab=SP1}
C {lab_pin.sym} 2120 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l20 lab=VSS}
C {pmos_lvt.sym} 2520 0 0 0 {name=N5 model=pmos_lvt nfin=6 m=1}
T {6 fins: with the 12-fin nmos reads the slow fall late} 2560 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2500 0 0 0 {name=l22 lab=SP2}
C {lab_pin.sym} 2540 30 0 0 {name=l23 lab=CPI}
C {lab_pin.sym} 2540 0 0 0 {name=l24 lab=VDD}
C {nmos_lvt.sym} 0 260 0 0 {name=N6 model=nmos_lvt nfin=12 m=1}
T {12 fins: reads the late part of the slow fall} 40 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=CPI}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=SP2}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
C {pmos_lvt.sym} 420 260 0 0 {name=N7 model=pmos_lvt nfin=28 m=1}
T {28 fins: the resistor, not the pmos, sets the slow rise at ss} 460 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=CKN}
C {lab_pin.sym} 440 290 0 0 {name=l31 lab=SN1U}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=VDD}
C {res.sym} 840 260 0 0 {name=R3 m=1 value="\{1.25k*rscale\}"}
T {1.25k: slow rise, sets the weight of a varactor fin} 880 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 230 0 0 {name=l33 lab=SN1U}
C {lab_pin.sym} 840 290 0 0 {name=l34 lab=SN1}
C {nmos_lvt.sym} 1260 260 0 0 {name=N8 model=nmos_lvt nfin=12 m=1}
T {12 fins: fast fall, settles with every varactor on} 1300 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 230 0 0 {name=l35 lab=SN1}
C {lab_pin.sym} 1240 260 0 0 {name=l36 lab=CKN}
C {lab_pin.sym} 1280 290 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1280 260 0 0 {name=l38 lab=VSS}
C {pmos_lvt.sym} 1680 260 0 0 {name=N9 model=pmos_lvt nfin=16 m=1}
T {16 fins: fast rise, reads the slow rise late so varactors weigh more} 1720 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1660 260 0 0 {name=l40 lab=SN1}
C {lab_pin.sym} 1700 290 0 0 {name=l41 lab=SN2}
C {lab_pin.sym} 1700 260 0 0 {name=l42 lab=VDD}
C {res.sym} 2100 260 0 0 {name=R4 m=1 value="\{1.9k*rscale\}"}
T {1.9k: slow fall, most of the trim's weight} 2140 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 230 0 0 {name=l43 lab=SN2}
C {lab_pin.sym} 2100 290 0 0 {name=l44 lab=SN2D}
C {nmos_lvt.sym} 2520 260 0 0 {name=N10 model=nmos_lvt nfin=16 m=1}
T {16 fins: small against the resistor at ss, so R sets the step} 2560 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 230 0 0 {name=l45 lab=SN2D}
C {lab_pin.sym} 2500 260 0 0 {name=l46 lab=SN1}
C {lab_pin.sym} 2540 290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2540 260 0 0 {name=l48 lab=VSS}
C {pmos_lvt.sym} 0 520 0 0 {name=N11 model=pmos_lvt nfin=6 m=1}
T {6 fins: with the 12-fin nmos reads the slow fall late} 40 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=SN2}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=CNI}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=VDD}
C {nmos_lvt.sym} 420 520 0 0 {name=N12 model=nmos_lvt nfin=12 m=1}
T {12 fins: reads the late part of the slow fall} 460 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 490 0 0 {name=l53 lab=CNI}
C {lab_pin.sym} 400 520 0 0 {name=l54 lab=SN2}
C {lab_pin.sym} 440 550 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 440 520 0 0 {name=l56 lab=VSS}
C {pmos_lvt.sym} 840 520 0 0 {name=N13 model=pmos_lvt nfin=6 m=1}
T {6 fins: turns the other side's pull-up on} 880 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 490 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=CPI}
C {lab_pin.sym} 860 550 0 0 {name=l59 lab=CPB}
C {lab_pin.sym} 860 520 0 0 {name=l60 lab=VDD}
C {nmos_lvt.sym} 1260 520 0 0 {name=N14 model=nmos_lvt nfin=4 m=1}
T {4 fins: turns the other side's pull-up on} 1300 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 490 0 0 {name=l61 lab=CPB}
C {lab_pin.sym} 1240 520 0 0 {name=l62 lab=CPI}
C {lab_pin.sym} 1280 550 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 520 0 0 {name=l64 lab=VSS}
C {pmos_lvt.sym} 1680 520 0 0 {name=N15 model=pmos_lvt nfin=6 m=1}
T {6 fins: turns the other side's pull-up on} 1720 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 490 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1660 520 0 0 {name=l66 lab=CNI}
C {lab_pin.sym} 1700 550 0 0 {name=l67 lab=CNB}
C {lab_pin.sym} 1700 520 0 0 {name=l68 lab=VDD}
C {nmos_lvt.sym} 2100 520 0 0 {name=N16 model=nmos_lvt nfin=4 m=1}
T {4 fins: turns the other side's pull-up on} 2140 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 490 0 0 {name=l69 lab=CNB}
C {lab_pin.sym} 2080 520 0 0 {name=l70 lab=CNI}
C {lab_pin.sym} 2120 550 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 520 0 0 {name=l72 lab=VSS}
C {nmos_lvt.sym} 2520 520 0 0 {name=N17 model=nmos_lvt nfin=12 m=1}
T {12 fins: pulls YP down when the P chain fires} 2560 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 490 0 0 {name=l73 lab=YP}
C {lab_pin.sym} 2500 520 0 0 {name=l74 lab=CPI}
C {lab_pin.sym} 2540 550 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2540 520 0 0 {name=l76 lab=VSS}
C {pmos_lvt.sym} 0 780 0 0 {name=N18 model=pmos_lvt nfin=16 m=1}
T {16 fins: pulls YP up when the N chain fires, never against the pull-down} 40 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 750 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l78 lab=CNB}
C {lab_pin.sym} 20 810 0 0 {name=l79 lab=YP}
C {lab_pin.sym} 20 780 0 0 {name=l80 lab=VDD}
C {nmos_lvt.sym} 420 780 0 0 {name=N19 model=nmos_lvt nfin=12 m=1}
T {12 fins: pulls YN down when the N chain fires} 460 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 750 0 0 {name=l81 lab=YN}
C {lab_pin.sym} 400 780 0 0 {name=l82 lab=CNI}
C {lab_pin.sym} 440 810 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 440 780 0 0 {name=l84 lab=VSS}
C {pmos_lvt.sym} 840 780 0 0 {name=N20 model=pmos_lvt nfin=16 m=1}
T {16 fins: pulls YN up when the P chain fires, never against the pull-down} 880 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 750 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 820 780 0 0 {name=l86 lab=CPB}
C {lab_pin.sym} 860 810 0 0 {name=l87 lab=YN}
C {lab_pin.sym} 860 780 0 0 {name=l88 lab=VDD}
C {pmos_lvt.sym} 1260 780 0 0 {name=N21 model=pmos_lvt nfin=5 m=1}
T {5 fins: the other latch node, one stage later, for the interpolator} 1300 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 750 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1240 780 0 0 {name=l90 lab=YP}
C {lab_pin.sym} 1280 810 0 0 {name=l91 lab=YPI}
C {lab_pin.sym} 1280 780 0 0 {name=l92 lab=VDD}
C {nmos_lvt.sym} 1680 780 0 0 {name=N22 model=nmos_lvt nfin=3 m=1}
T {3 fins: the other latch node, one stage later, for the interpolator} 1720 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 750 0 0 {name=l93 lab=YPI}
C {lab_pin.sym} 1660 780 0 0 {name=l94 lab=YP}
C {lab_pin.sym} 1700 810 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1700 780 0 0 {name=l96 lab=VSS}
C {pmos_lvt.sym} 2100 780 0 0 {name=N23 model=pmos_lvt nfin=5 m=1}
T {5 fins: the other latch node, one stage later, for the interpolator} 2140 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 750 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2080 780 0 0 {name=l98 lab=YN}
C {lab_pin.sym} 2120 810 0 0 {name=l99 lab=YNI}
C {lab_pin.sym} 2120 780 0 0 {name=l100 lab=VDD}
C {nmos_lvt.sym} 2520 780 0 0 {name=N24 model=nmos_lvt nfin=3 m=1}
T {3 fins: the other latch node, one stage later, for the interpolator} 2560 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 750 0 0 {name=l101 lab=YNI}
C {lab_pin.sym} 2500 780 0 0 {name=l102 lab=YN}
C {lab_pin.sym} 2540 810 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2540 780 0 0 {name=l104 lab=VSS}
C {pmos_lvt.sym} 0 1040 0 0 {name=N25 model=pmos_lvt nfin=15 m=1}
T {15 fins: main interpolator input, BP settles at ss with doubled wires} 40 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1010 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l106 lab=YP}
C {lab_pin.sym} 20 1070 0 0 {name=l107 lab=BP}
C {lab_pin.sym} 20 1040 0 0 {name=l108 lab=VDD}
C {nmos_lvt.sym} 420 1040 0 0 {name=N26 model=nmos_lvt nfin=12 m=1}
T {12 fins: main interpolator input, with the 6-fin side cancels the latch lag} 460 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1010 0 0 {name=l109 lab=BP}
C {lab_pin.sym} 400 1040 0 0 {name=l110 lab=YP}
C {lab_pin.sym} 440 1070 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 440 1040 0 0 {name=l112 lab=VSS}
C {pmos_lvt.sym} 840 1040 0 0 {name=N27 model=pmos_lvt nfin=9 m=1}
T {9 fins: weight of the later input, sets CK's duty at code 64} 880 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1010 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 820 1040 0 0 {name=l114 lab=YNI}
C {lab_pin.sym} 860 1070 0 0 {name=l115 lab=BP}
C {lab_pin.sym} 860 1040 0 0 {name=l116 lab=VDD}
C {nmos_lvt.sym} 1260 1040 0 0 {name=N28 model=nmos_lvt nfin=6 m=1}
T {6 fins: weight of the later input, sets CK's duty at code 64} 1300 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1010 0 0 {name=l117 lab=BP}
C {lab_pin.sym} 1240 1040 0 0 {name=l118 lab=YNI}
C {lab_pin.sym} 1280 1070 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1280 1040 0 0 {name=l120 lab=VSS}
C {pmos_lvt.sym} 1680 1040 0 0 {name=N29 model=pmos_lvt nfin=15 m=1}
T {15 fins: main interpolator input, BN settles at ss with doubled wires} 1720 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1010 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1660 1040 0 0 {name=l122 lab=YN}
C {lab_pin.sym} 1700 1070 0 0 {name=l123 lab=BN}
C {lab_pin.sym} 1700 1040 0 0 {name=l124 lab=VDD}
C {nmos_lvt.sym} 2100 1040 0 0 {name=N30 model=nmos_lvt nfin=12 m=1}
T {12 fins: main interpolator input, with the 6-fin side cancels the latch lag} 2140 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1010 0 0 {name=l125 lab=BN}
C {lab_pin.sym} 2080 1040 0 0 {name=l126 lab=YN}
C {lab_pin.sym} 2120 1070 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 1040 0 0 {name=l128 lab=VSS}
C {pmos_lvt.sym} 2520 1040 0 0 {name=N31 model=pmos_lvt nfin=9 m=1}
T {9 fins: weight of the later input, sets CK's duty at code 64} 2560 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1010 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 2500 1040 0 0 {name=l130 lab=YPI}
C {lab_pin.sym} 2540 1070 0 0 {name=l131 lab=BN}
C {lab_pin.sym} 2540 1040 0 0 {name=l132 lab=VDD}
C {nmos_lvt.sym} 0 1300 0 0 {name=N32 model=nmos_lvt nfin=6 m=1}
T {6 fins: weight of the later input, sets CK's duty at code 64} 40 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1270 0 0 {name=l133 lab=BN}
C {lab_pin.sym} -20 1300 0 0 {name=l134 lab=YPI}
C {lab_pin.sym} 20 1330 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l136 lab=VSS}
C {pmos_lvt.sym} 420 1300 0 0 {name=N33 model=pmos_lvt nfin=56 m=1}
T {56 fins: CK settles in a half period at ss with doubled wires} 460 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1270 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 400 1300 0 0 {name=l138 lab=BP}
C {lab_pin.sym} 440 1330 0 0 {name=l139 lab=CK}
C {lab_pin.sym} 440 1300 0 0 {name=l140 lab=VDD}
C {nmos_lvt.sym} 840 1300 0 0 {name=N34 model=nmos_lvt nfin=40 m=1}
T {40 fins: equal edges at ss} 880 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1270 0 0 {name=l141 lab=CK}
C {lab_pin.sym} 820 1300 0 0 {name=l142 lab=BP}
C {lab_pin.sym} 860 1330 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 860 1300 0 0 {name=l144 lab=VSS}
C {pmos_lvt.sym} 1260 1300 0 0 {name=N35 model=pmos_lvt nfin=56 m=1}
T {56 fins: CK settles in a half period at ss with doubled wires} 1300 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1270 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1240 1300 0 0 {name=l146 lab=BN}
C {lab_pin.sym} 1280 1330 0 0 {name=l147 lab=CKB}
C {lab_pin.sym} 1280 1300 0 0 {name=l148 lab=VDD}
C {nmos_lvt.sym} 1680 1300 0 0 {name=N36 model=nmos_lvt nfin=40 m=1}
T {40 fins: equal edges at ss} 1720 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1270 0 0 {name=l149 lab=CKB}
C {lab_pin.sym} 1660 1300 0 0 {name=l150 lab=BN}
C {lab_pin.sym} 1700 1330 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1700 1300 0 0 {name=l152 lab=VSS}
C {pmos_lvt.sym} 2100 1300 0 0 {name=N37 model=pmos_lvt nfin=10 m=1}
T {10 fins: pulls CK and CKB to cross} 2140 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1270 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 2080 1300 0 0 {name=l154 lab=CK}
C {lab_pin.sym} 2120 1330 0 0 {name=l155 lab=CKB}
C {lab_pin.sym} 2120 1300 0 0 {name=l156 lab=VDD}
C {nmos_lvt.sym} 2520 1300 0 0 {name=N38 model=nmos_lvt nfin=10 m=1}
T {10 fins: pulls CK and CKB to cross} 2560 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1270 0 0 {name=l157 lab=CKB}
C {lab_pin.sym} 2500 1300 0 0 {name=l158 lab=CK}
C {lab_pin.sym} 2540 1330 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2540 1300 0 0 {name=l160 lab=VSS}
C {pmos_lvt.sym} 0 1560 0 0 {name=N39 model=pmos_lvt nfin=10 m=1}
T {10 fins: pulls CK and CKB to cross} 40 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1530 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l162 lab=CKB}
C {lab_pin.sym} 20 1590 0 0 {name=l163 lab=CK}
C {lab_pin.sym} 20 1560 0 0 {name=l164 lab=VDD}
C {nmos_lvt.sym} 420 1560 0 0 {name=N40 model=nmos_lvt nfin=10 m=1}
T {10 fins: pulls CK and CKB to cross} 460 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1530 0 0 {name=l165 lab=CK}
C {lab_pin.sym} 400 1560 0 0 {name=l166 lab=CKB}
C {lab_pin.sym} 440 1590 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 440 1560 0 0 {name=l168 lab=VSS}
C {capa.sym} 840 1560 0 0 {name=C1 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 1530 0 0 {name=l169 lab=SP1U}
C {lab_pin.sym} 840 1590 0 0 {name=l170 lab=VSS}
C {capa.sym} 1260 1560 0 0 {name=C2 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 1530 0 0 {name=l171 lab=SP1}
C {lab_pin.sym} 1260 1590 0 0 {name=l172 lab=VSS}
C {capa.sym} 1680 1560 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 1530 0 0 {name=l173 lab=SP2}
C {lab_pin.sym} 1680 1590 0 0 {name=l174 lab=VSS}
C {capa.sym} 2100 1560 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 1530 0 0 {name=l175 lab=SP2D}
C {lab_pin.sym} 2100 1590 0 0 {name=l176 lab=VSS}
C {capa.sym} 2520 1560 0 0 {name=C5 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 1530 0 0 {name=l177 lab=CPI}
C {lab_pin.sym} 2520 1590 0 0 {name=l178 lab=VSS}
C {capa.sym} 0 1820 0 0 {name=C6 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 1790 0 0 {name=l179 lab=SN1U}
C {lab_pin.sym} 0 1850 0 0 {name=l180 lab=VSS}
C {capa.sym} 420 1820 0 0 {name=C7 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 1790 0 0 {name=l181 lab=SN1}
C {lab_pin.sym} 420 1850 0 0 {name=l182 lab=VSS}
C {capa.sym} 840 1820 0 0 {name=C8 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 1790 0 0 {name=l183 lab=SN2}
C {lab_pin.sym} 840 1850 0 0 {name=l184 lab=VSS}
C {capa.sym} 1260 1820 0 0 {name=C9 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 1790 0 0 {name=l185 lab=SN2D}
C {lab_pin.sym} 1260 1850 0 0 {name=l186 lab=VSS}
C {capa.sym} 1680 1820 0 0 {name=C10 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 1790 0 0 {name=l187 lab=CNI}
C {lab_pin.sym} 1680 1850 0 0 {name=l188 lab=VSS}
C {capa.sym} 2100 1820 0 0 {name=C11 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 1790 0 0 {name=l189 lab=CPB}
C {lab_pin.sym} 2100 1850 0 0 {name=l190 lab=VSS}
C {capa.sym} 2520 1820 0 0 {name=C12 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 1790 0 0 {name=l191 lab=CNB}
C {lab_pin.sym} 2520 1850 0 0 {name=l192 lab=VSS}
C {capa.sym} 0 2080 0 0 {name=C13 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 2050 0 0 {name=l193 lab=YPI}
C {lab_pin.sym} 0 2110 0 0 {name=l194 lab=VSS}
C {capa.sym} 420 2080 0 0 {name=C14 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 2050 0 0 {name=l195 lab=YNI}
C {lab_pin.sym} 420 2110 0 0 {name=l196 lab=VSS}
C {capa.sym} 840 2080 0 0 {name=C15 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 2050 0 0 {name=l197 lab=YP}
C {lab_pin.sym} 840 2110 0 0 {name=l198 lab=VSS}
C {capa.sym} 1260 2080 0 0 {name=C16 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 2050 0 0 {name=l199 lab=YN}
C {lab_pin.sym} 1260 2110 0 0 {name=l200 lab=VSS}
C {capa.sym} 1680 2080 0 0 {name=C17 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 2050 0 0 {name=l201 lab=BP}
C {lab_pin.sym} 1680 2110 0 0 {name=l202 lab=VSS}
C {capa.sym} 2100 2080 0 0 {name=C18 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 2050 0 0 {name=l203 lab=BN}
C {lab_pin.sym} 2100 2110 0 0 {name=l204 lab=VSS}
C {capa.sym} 2520 2080 0 0 {name=C19 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 2050 0 0 {name=l205 lab=CK}
C {lab_pin.sym} 2520 2110 0 0 {name=l206 lab=VSS}
C {capa.sym} 0 2340 0 0 {name=C20 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 2310 0 0 {name=l207 lab=CKB}
C {lab_pin.sym} 0 2370 0 0 {name=l208 lab=VSS}
