v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_trim switched-capacitor duty trim} -300 -720 0 0 0.4 0.4 {}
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
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TRIMB0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRIM0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {nmos_lvt.sym} 420 0 0 0 {name=N2 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 460 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=TRIMB0}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=TRIM0}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
C {pmos_lvt.sym} 840 0 0 0 {name=N3 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 880 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=TRIMB1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=TRIM1}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
C {nmos_lvt.sym} 1260 0 0 0 {name=N4 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 1300 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=TRIMB1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=TRIM1}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
C {pmos_lvt.sym} 1680 0 0 0 {name=N5 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 1720 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=TRIMB2}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=TRIM2}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VDD}
C {nmos_lvt.sym} 2100 0 0 0 {name=N6 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 2140 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=TRIMB2}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=TRIM2}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
C {pmos_lvt.sym} 2520 0 0 0 {name=N7 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 2560 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 -30 0 0 {name=l25 lab=TRIMB3}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=TRIM3}
C {lab_pin.sym} 2540 30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2540 0 0 0 {name=l28 lab=VDD}
C {nmos_lvt.sym} 2940 0 0 0 {name=N8 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 2980 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 -30 0 0 {name=l29 lab=TRIMB3}
C {lab_pin.sym} 2920 0 0 0 {name=l30 lab=TRIM3}
C {lab_pin.sym} 2960 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2960 0 0 0 {name=l32 lab=VSS}
C {pmos_lvt.sym} 0 260 0 0 {name=N9 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 40 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=TRIMB4}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=TRIM4}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VDD}
C {nmos_lvt.sym} 420 260 0 0 {name=N10 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 460 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 230 0 0 {name=l37 lab=TRIMB4}
C {lab_pin.sym} 400 260 0 0 {name=l38 lab=TRIM4}
C {lab_pin.sym} 440 290 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 440 260 0 0 {name=l40 lab=VSS}
C {pmos_lvt.sym} 840 260 0 0 {name=N11 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 880 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 230 0 0 {name=l41 lab=TRIMB5}
C {lab_pin.sym} 820 260 0 0 {name=l42 lab=TRIM5}
C {lab_pin.sym} 860 290 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 860 260 0 0 {name=l44 lab=VDD}
C {nmos_lvt.sym} 1260 260 0 0 {name=N12 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 1300 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 230 0 0 {name=l45 lab=TRIMB5}
C {lab_pin.sym} 1240 260 0 0 {name=l46 lab=TRIM5}
C {lab_pin.sym} 1280 290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1280 260 0 0 {name=l48 lab=VSS}
C {pmos_lvt.sym} 1680 260 0 0 {name=N13 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 1720 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 230 0 0 {name=l49 lab=TRIMB6}
C {lab_pin.sym} 1660 260 0 0 {name=l50 lab=TRIM6}
C {lab_pin.sym} 1700 290 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1700 260 0 0 {name=l52 lab=VDD}
C {nmos_lvt.sym} 2100 260 0 0 {name=N14 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 2140 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 230 0 0 {name=l53 lab=TRIMB6}
C {lab_pin.sym} 2080 260 0 0 {name=l54 lab=TRIM6}
C {lab_pin.sym} 2120 290 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2120 260 0 0 {name=l56 lab=VSS}
C {capa.sym} 2520 260 0 0 {name=C1 m=1 value="\{51.8a*cscale\}"}
T {51.8 aF: 1 x the LSB through its switch node, binary at ss} 2560 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 230 0 0 {name=l57 lab=SP1}
C {lab_pin.sym} 2520 290 0 0 {name=l58 lab=SP1S0}
C {nmos_lvt.sym} 2940 260 0 0 {name=N15 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 2980 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 230 0 0 {name=l59 lab=SP1S0}
C {lab_pin.sym} 2920 260 0 0 {name=l60 lab=TRIM0}
C {lab_pin.sym} 2960 290 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2960 260 0 0 {name=l62 lab=VSS}
C {capa.sym} 0 520 0 0 {name=C2 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 490 0 0 {name=l63 lab=SP1S0}
C {lab_pin.sym} 0 550 0 0 {name=l64 lab=VSS}
C {capa.sym} 420 520 0 0 {name=C3 m=1 value="\{77.2a*cscale\}"}
T {77.2 aF: 2 x the LSB through its switch node, binary at ss} 460 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 490 0 0 {name=l65 lab=SP1}
C {lab_pin.sym} 420 550 0 0 {name=l66 lab=SP1S1}
C {nmos_lvt.sym} 840 520 0 0 {name=N16 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 880 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 490 0 0 {name=l67 lab=SP1S1}
C {lab_pin.sym} 820 520 0 0 {name=l68 lab=TRIM1}
C {lab_pin.sym} 860 550 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 860 520 0 0 {name=l70 lab=VSS}
C {capa.sym} 1260 520 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 490 0 0 {name=l71 lab=SP1S1}
C {lab_pin.sym} 1260 550 0 0 {name=l72 lab=VSS}
C {capa.sym} 1680 520 0 0 {name=C5 m=1 value="\{117.6a*cscale\}"}
T {117.6 aF: 4 x the LSB through its switch node, binary at ss} 1720 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 490 0 0 {name=l73 lab=SP1}
C {lab_pin.sym} 1680 550 0 0 {name=l74 lab=SP1S2}
C {nmos_lvt.sym} 2100 520 0 0 {name=N17 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 2140 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 490 0 0 {name=l75 lab=SP1S2}
C {lab_pin.sym} 2080 520 0 0 {name=l76 lab=TRIM2}
C {lab_pin.sym} 2120 550 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2120 520 0 0 {name=l78 lab=VSS}
C {capa.sym} 2520 520 0 0 {name=C6 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 490 0 0 {name=l79 lab=SP1S2}
C {lab_pin.sym} 2520 550 0 0 {name=l80 lab=VSS}
C {capa.sym} 2940 520 0 0 {name=C7 m=1 value="\{184.3a*cscale\}"}
T {184.3 aF: 8 x the LSB through its switch node, binary at ss} 2980 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2940 490 0 0 {name=l81 lab=SP1}
C {lab_pin.sym} 2940 550 0 0 {name=l82 lab=SP1S3}
C {nmos_lvt.sym} 0 780 0 0 {name=N18 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 40 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 750 0 0 {name=l83 lab=SP1S3}
C {lab_pin.sym} -20 780 0 0 {name=l84 lab=TRIM3}
C {lab_pin.sym} 20 810 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l86 lab=VSS}
C {capa.sym} 420 780 0 0 {name=C8 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 750 0 0 {name=l87 lab=SP1S3}
C {lab_pin.sym} 420 810 0 0 {name=l88 lab=VSS}
C {capa.sym} 840 780 0 0 {name=C9 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 880 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 750 0 0 {name=l89 lab=SP1}
C {lab_pin.sym} 840 810 0 0 {name=l90 lab=SP1S4A}
C {nmos_lvt.sym} 1260 780 0 0 {name=N19 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 1300 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 750 0 0 {name=l91 lab=SP1S4A}
C {lab_pin.sym} 1240 780 0 0 {name=l92 lab=TRIM4}
C {lab_pin.sym} 1280 810 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1280 780 0 0 {name=l94 lab=VSS}
C {capa.sym} 1680 780 0 0 {name=C10 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 750 0 0 {name=l95 lab=SP1S4A}
C {lab_pin.sym} 1680 810 0 0 {name=l96 lab=VSS}
C {capa.sym} 2100 780 0 0 {name=C11 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 2140 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 750 0 0 {name=l97 lab=SP1}
C {lab_pin.sym} 2100 810 0 0 {name=l98 lab=SP1S5A}
C {nmos_lvt.sym} 2520 780 0 0 {name=N20 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 2560 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 750 0 0 {name=l99 lab=SP1S5A}
C {lab_pin.sym} 2500 780 0 0 {name=l100 lab=TRIM5}
C {lab_pin.sym} 2540 810 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 2540 780 0 0 {name=l102 lab=VSS}
C {capa.sym} 2940 780 0 0 {name=C12 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2940 750 0 0 {name=l103 lab=SP1S5A}
C {lab_pin.sym} 2940 810 0 0 {name=l104 lab=VSS}
C {capa.sym} 0 1040 0 0 {name=C13 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 40 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1010 0 0 {name=l105 lab=SP1}
C {lab_pin.sym} 0 1070 0 0 {name=l106 lab=SP1S5B}
C {nmos_lvt.sym} 420 1040 0 0 {name=N21 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 460 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1010 0 0 {name=l107 lab=SP1S5B}
C {lab_pin.sym} 400 1040 0 0 {name=l108 lab=TRIM5}
C {lab_pin.sym} 440 1070 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 440 1040 0 0 {name=l110 lab=VSS}
C {capa.sym} 840 1040 0 0 {name=C14 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 1010 0 0 {name=l111 lab=SP1S5B}
C {lab_pin.sym} 840 1070 0 0 {name=l112 lab=VSS}
C {capa.sym} 1260 1040 0 0 {name=C15 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 1300 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1010 0 0 {name=l113 lab=SP1}
C {lab_pin.sym} 1260 1070 0 0 {name=l114 lab=SP1S6A}
C {nmos_lvt.sym} 1680 1040 0 0 {name=N22 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 1720 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1010 0 0 {name=l115 lab=SP1S6A}
C {lab_pin.sym} 1660 1040 0 0 {name=l116 lab=TRIM6}
C {lab_pin.sym} 1700 1070 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1700 1040 0 0 {name=l118 lab=VSS}
C {capa.sym} 2100 1040 0 0 {name=C16 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 1010 0 0 {name=l119 lab=SP1S6A}
C {lab_pin.sym} 2100 1070 0 0 {name=l120 lab=VSS}
C {capa.sym} 2520 1040 0 0 {name=C17 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 2560 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 1010 0 0 {name=l121 lab=SP1}
C {lab_pin.sym} 2520 1070 0 0 {name=l122 lab=SP1S6B}
C {nmos_lvt.sym} 2940 1040 0 0 {name=N23 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 2980 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 1010 0 0 {name=l123 lab=SP1S6B}
C {lab_pin.sym} 2920 1040 0 0 {name=l124 lab=TRIM6}
C {lab_pin.sym} 2960 1070 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2960 1040 0 0 {name=l126 lab=VSS}
C {capa.sym} 0 1300 0 0 {name=C18 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 1270 0 0 {name=l127 lab=SP1S6B}
C {lab_pin.sym} 0 1330 0 0 {name=l128 lab=VSS}
C {capa.sym} 420 1300 0 0 {name=C19 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 460 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1270 0 0 {name=l129 lab=SP1}
C {lab_pin.sym} 420 1330 0 0 {name=l130 lab=SP1S6C}
C {nmos_lvt.sym} 840 1300 0 0 {name=N24 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 880 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1270 0 0 {name=l131 lab=SP1S6C}
C {lab_pin.sym} 820 1300 0 0 {name=l132 lab=TRIM6}
C {lab_pin.sym} 860 1330 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 860 1300 0 0 {name=l134 lab=VSS}
C {capa.sym} 1260 1300 0 0 {name=C20 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 1270 0 0 {name=l135 lab=SP1S6C}
C {lab_pin.sym} 1260 1330 0 0 {name=l136 lab=VSS}
C {capa.sym} 1680 1300 0 0 {name=C21 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 1720 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 1270 0 0 {name=l137 lab=SP1}
C {lab_pin.sym} 1680 1330 0 0 {name=l138 lab=SP1S6D}
C {nmos_lvt.sym} 2100 1300 0 0 {name=N25 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 2140 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1270 0 0 {name=l139 lab=SP1S6D}
C {lab_pin.sym} 2080 1300 0 0 {name=l140 lab=TRIM6}
C {lab_pin.sym} 2120 1330 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 2120 1300 0 0 {name=l142 lab=VSS}
C {capa.sym} 2520 1300 0 0 {name=C22 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 1270 0 0 {name=l143 lab=SP1S6D}
C {lab_pin.sym} 2520 1330 0 0 {name=l144 lab=VSS}
C {capa.sym} 2940 1300 0 0 {name=C23 m=1 value="\{51.8a*cscale\}"}
T {51.8 aF: 1 x the LSB through its switch node, binary at ss} 2980 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2940 1270 0 0 {name=l145 lab=SN2}
C {lab_pin.sym} 2940 1330 0 0 {name=l146 lab=SN2S0}
C {nmos_lvt.sym} 0 1560 0 0 {name=N26 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 40 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1530 0 0 {name=l147 lab=SN2S0}
C {lab_pin.sym} -20 1560 0 0 {name=l148 lab=TRIM0}
C {lab_pin.sym} 20 1590 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l150 lab=VSS}
C {capa.sym} 420 1560 0 0 {name=C24 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 1530 0 0 {name=l151 lab=SN2S0}
C {lab_pin.sym} 420 1590 0 0 {name=l152 lab=VSS}
C {capa.sym} 840 1560 0 0 {name=C25 m=1 value="\{77.2a*cscale\}"}
T {77.2 aF: 2 x the LSB through its switch node, binary at ss} 880 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 1530 0 0 {name=l153 lab=SN2}
C {lab_pin.sym} 840 1590 0 0 {name=l154 lab=SN2S1}
C {nmos_lvt.sym} 1260 1560 0 0 {name=N27 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 1300 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1530 0 0 {name=l155 lab=SN2S1}
C {lab_pin.sym} 1240 1560 0 0 {name=l156 lab=TRIM1}
C {lab_pin.sym} 1280 1590 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1280 1560 0 0 {name=l158 lab=VSS}
C {capa.sym} 1680 1560 0 0 {name=C26 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 1530 0 0 {name=l159 lab=SN2S1}
C {lab_pin.sym} 1680 1590 0 0 {name=l160 lab=VSS}
C {capa.sym} 2100 1560 0 0 {name=C27 m=1 value="\{117.6a*cscale\}"}
T {117.6 aF: 4 x the LSB through its switch node, binary at ss} 2140 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 1530 0 0 {name=l161 lab=SN2}
C {lab_pin.sym} 2100 1590 0 0 {name=l162 lab=SN2S2}
C {nmos_lvt.sym} 2520 1560 0 0 {name=N28 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 2560 1510 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1530 0 0 {name=l163 lab=SN2S2}
C {lab_pin.sym} 2500 1560 0 0 {name=l164 lab=TRIM2}
C {lab_pin.sym} 2540 1590 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 2540 1560 0 0 {name=l166 lab=VSS}
C {capa.sym} 2940 1560 0 0 {name=C28 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2940 1530 0 0 {name=l167 lab=SN2S2}
C {lab_pin.sym} 2940 1590 0 0 {name=l168 lab=VSS}
C {capa.sym} 0 1820 0 0 {name=C29 m=1 value="\{184.3a*cscale\}"}
T {184.3 aF: 8 x the LSB through its switch node, binary at ss} 40 1770 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1790 0 0 {name=l169 lab=SN2}
C {lab_pin.sym} 0 1850 0 0 {name=l170 lab=SN2S3}
C {nmos_lvt.sym} 420 1820 0 0 {name=N29 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 460 1770 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1790 0 0 {name=l171 lab=SN2S3}
C {lab_pin.sym} 400 1820 0 0 {name=l172 lab=TRIM3}
C {lab_pin.sym} 440 1850 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 440 1820 0 0 {name=l174 lab=VSS}
C {capa.sym} 840 1820 0 0 {name=C30 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 1790 0 0 {name=l175 lab=SN2S3}
C {lab_pin.sym} 840 1850 0 0 {name=l176 lab=VSS}
C {capa.sym} 1260 1820 0 0 {name=C31 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 1300 1770 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1790 0 0 {name=l177 lab=SN2}
C {lab_pin.sym} 1260 1850 0 0 {name=l178 lab=SN2S4A}
C {nmos_lvt.sym} 1680 1820 0 0 {name=N30 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 1720 1770 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1790 0 0 {name=l179 lab=SN2S4A}
C {lab_pin.sym} 1660 1820 0 0 {name=l180 lab=TRIM4}
C {lab_pin.sym} 1700 1850 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1700 1820 0 0 {name=l182 lab=VSS}
C {capa.sym} 2100 1820 0 0 {name=C32 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 1790 0 0 {name=l183 lab=SN2S4A}
C {lab_pin.sym} 2100 1850 0 0 {name=l184 lab=VSS}
C {capa.sym} 2520 1820 0 0 {name=C33 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 2560 1770 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 1790 0 0 {name=l185 lab=SN2}
C {lab_pin.sym} 2520 1850 0 0 {name=l186 lab=SN2S5A}
C {nmos_lvt.sym} 2940 1820 0 0 {name=N31 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 2980 1770 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 1790 0 0 {name=l187 lab=SN2S5A}
C {lab_pin.sym} 2920 1820 0 0 {name=l188 lab=TRIM5}
C {lab_pin.sym} 2960 1850 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 2960 1820 0 0 {name=l190 lab=VSS}
C {capa.sym} 0 2080 0 0 {name=C34 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 2050 0 0 {name=l191 lab=SN2S5A}
C {lab_pin.sym} 0 2110 0 0 {name=l192 lab=VSS}
C {capa.sym} 420 2080 0 0 {name=C35 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 460 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2050 0 0 {name=l193 lab=SN2}
C {lab_pin.sym} 420 2110 0 0 {name=l194 lab=SN2S5B}
C {nmos_lvt.sym} 840 2080 0 0 {name=N32 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 880 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 2050 0 0 {name=l195 lab=SN2S5B}
C {lab_pin.sym} 820 2080 0 0 {name=l196 lab=TRIM5}
C {lab_pin.sym} 860 2110 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 860 2080 0 0 {name=l198 lab=VSS}
C {capa.sym} 1260 2080 0 0 {name=C36 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 2050 0 0 {name=l199 lab=SN2S5B}
C {lab_pin.sym} 1260 2110 0 0 {name=l200 lab=VSS}
C {capa.sym} 1680 2080 0 0 {name=C37 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 1720 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 2050 0 0 {name=l201 lab=SN2}
C {lab_pin.sym} 1680 2110 0 0 {name=l202 lab=SN2S6A}
C {nmos_lvt.sym} 2100 2080 0 0 {name=N33 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 2140 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2050 0 0 {name=l203 lab=SN2S6A}
C {lab_pin.sym} 2080 2080 0 0 {name=l204 lab=TRIM6}
C {lab_pin.sym} 2120 2110 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 2120 2080 0 0 {name=l206 lab=VSS}
C {capa.sym} 2520 2080 0 0 {name=C38 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 2050 0 0 {name=l207 lab=SN2S6A}
C {lab_pin.sym} 2520 2110 0 0 {name=l208 lab=VSS}
C {capa.sym} 2940 2080 0 0 {name=C39 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 2980 2030 0 0 0.15 0.15 {}
C {lab_pin.sym} 2940 2050 0 0 {name=l209 lab=SN2}
C {lab_pin.sym} 2940 2110 0 0 {name=l210 lab=SN2S6B}
C {nmos_lvt.sym} 0 2340 0 0 {name=N34 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 40 2290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2310 0 0 {name=l211 lab=SN2S6B}
C {lab_pin.sym} -20 2340 0 0 {name=l212 lab=TRIM6}
C {lab_pin.sym} 20 2370 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 20 2340 0 0 {name=l214 lab=VSS}
C {capa.sym} 420 2340 0 0 {name=C40 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 2310 0 0 {name=l215 lab=SN2S6B}
C {lab_pin.sym} 420 2370 0 0 {name=l216 lab=VSS}
C {capa.sym} 840 2340 0 0 {name=C41 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 880 2290 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 2310 0 0 {name=l217 lab=SN2}
C {lab_pin.sym} 840 2370 0 0 {name=l218 lab=SN2S6C}
C {nmos_lvt.sym} 1260 2340 0 0 {name=N35 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 1300 2290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 2310 0 0 {name=l219 lab=SN2S6C}
C {lab_pin.sym} 1240 2340 0 0 {name=l220 lab=TRIM6}
C {lab_pin.sym} 1280 2370 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1280 2340 0 0 {name=l222 lab=VSS}
C {capa.sym} 1680 2340 0 0 {name=C42 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 2310 0 0 {name=l223 lab=SN2S6C}
C {lab_pin.sym} 1680 2370 0 0 {name=l224 lab=VSS}
C {capa.sym} 2100 2340 0 0 {name=C43 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 2140 2290 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 2310 0 0 {name=l225 lab=SN2}
C {lab_pin.sym} 2100 2370 0 0 {name=l226 lab=SN2S6D}
C {nmos_lvt.sym} 2520 2340 0 0 {name=N36 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 2560 2290 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 2310 0 0 {name=l227 lab=SN2S6D}
C {lab_pin.sym} 2500 2340 0 0 {name=l228 lab=TRIM6}
C {lab_pin.sym} 2540 2370 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 2540 2340 0 0 {name=l230 lab=VSS}
C {capa.sym} 2940 2340 0 0 {name=C44 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2940 2310 0 0 {name=l231 lab=SN2S6D}
C {lab_pin.sym} 2940 2370 0 0 {name=l232 lab=VSS}
C {capa.sym} 0 2600 0 0 {name=C45 m=1 value="\{51.8a*cscale\}"}
T {51.8 aF: 1 x the LSB through its switch node, binary at ss} 40 2550 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2570 0 0 {name=l233 lab=SP2}
C {lab_pin.sym} 0 2630 0 0 {name=l234 lab=SP2S0}
C {nmos_lvt.sym} 420 2600 0 0 {name=N37 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 460 2550 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 2570 0 0 {name=l235 lab=SP2S0}
C {lab_pin.sym} 400 2600 0 0 {name=l236 lab=TRIMB0}
C {lab_pin.sym} 440 2630 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 440 2600 0 0 {name=l238 lab=VSS}
C {capa.sym} 840 2600 0 0 {name=C46 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 2570 0 0 {name=l239 lab=SP2S0}
C {lab_pin.sym} 840 2630 0 0 {name=l240 lab=VSS}
C {capa.sym} 1260 2600 0 0 {name=C47 m=1 value="\{77.2a*cscale\}"}
T {77.2 aF: 2 x the LSB through its switch node, binary at ss} 1300 2550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 2570 0 0 {name=l241 lab=SP2}
C {lab_pin.sym} 1260 2630 0 0 {name=l242 lab=SP2S1}
C {nmos_lvt.sym} 1680 2600 0 0 {name=N38 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 1720 2550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 2570 0 0 {name=l243 lab=SP2S1}
C {lab_pin.sym} 1660 2600 0 0 {name=l244 lab=TRIMB1}
C {lab_pin.sym} 1700 2630 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 1700 2600 0 0 {name=l246 lab=VSS}
C {capa.sym} 2100 2600 0 0 {name=C48 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 2570 0 0 {name=l247 lab=SP2S1}
C {lab_pin.sym} 2100 2630 0 0 {name=l248 lab=VSS}
C {capa.sym} 2520 2600 0 0 {name=C49 m=1 value="\{117.6a*cscale\}"}
T {117.6 aF: 4 x the LSB through its switch node, binary at ss} 2560 2550 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 2570 0 0 {name=l249 lab=SP2}
C {lab_pin.sym} 2520 2630 0 0 {name=l250 lab=SP2S2}
C {nmos_lvt.sym} 2940 2600 0 0 {name=N39 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 2980 2550 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 2570 0 0 {name=l251 lab=SP2S2}
C {lab_pin.sym} 2920 2600 0 0 {name=l252 lab=TRIMB2}
C {lab_pin.sym} 2960 2630 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 2960 2600 0 0 {name=l254 lab=VSS}
C {capa.sym} 0 2860 0 0 {name=C50 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 2830 0 0 {name=l255 lab=SP2S2}
C {lab_pin.sym} 0 2890 0 0 {name=l256 lab=VSS}
C {capa.sym} 420 2860 0 0 {name=C51 m=1 value="\{184.3a*cscale\}"}
T {184.3 aF: 8 x the LSB through its switch node, binary at ss} 460 2810 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2830 0 0 {name=l257 lab=SP2}
C {lab_pin.sym} 420 2890 0 0 {name=l258 lab=SP2S3}
C {nmos_lvt.sym} 840 2860 0 0 {name=N40 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 880 2810 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 2830 0 0 {name=l259 lab=SP2S3}
C {lab_pin.sym} 820 2860 0 0 {name=l260 lab=TRIMB3}
C {lab_pin.sym} 860 2890 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 860 2860 0 0 {name=l262 lab=VSS}
C {capa.sym} 1260 2860 0 0 {name=C52 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 2830 0 0 {name=l263 lab=SP2S3}
C {lab_pin.sym} 1260 2890 0 0 {name=l264 lab=VSS}
C {capa.sym} 1680 2860 0 0 {name=C53 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 1720 2810 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 2830 0 0 {name=l265 lab=SP2}
C {lab_pin.sym} 1680 2890 0 0 {name=l266 lab=SP2S4A}
C {nmos_lvt.sym} 2100 2860 0 0 {name=N41 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 2140 2810 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2830 0 0 {name=l267 lab=SP2S4A}
C {lab_pin.sym} 2080 2860 0 0 {name=l268 lab=TRIMB4}
C {lab_pin.sym} 2120 2890 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 2120 2860 0 0 {name=l270 lab=VSS}
C {capa.sym} 2520 2860 0 0 {name=C54 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 2830 0 0 {name=l271 lab=SP2S4A}
C {lab_pin.sym} 2520 2890 0 0 {name=l272 lab=VSS}
C {capa.sym} 2940 2860 0 0 {name=C55 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 2980 2810 0 0 0.15 0.15 {}
C {lab_pin.sym} 2940 2830 0 0 {name=l273 lab=SP2}
C {lab_pin.sym} 2940 2890 0 0 {name=l274 lab=SP2S5A}
C {nmos_lvt.sym} 0 3120 0 0 {name=N42 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 40 3070 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3090 0 0 {name=l275 lab=SP2S5A}
C {lab_pin.sym} -20 3120 0 0 {name=l276 lab=TRIMB5}
C {lab_pin.sym} 20 3150 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 20 3120 0 0 {name=l278 lab=VSS}
C {capa.sym} 420 3120 0 0 {name=C56 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 3090 0 0 {name=l279 lab=SP2S5A}
C {lab_pin.sym} 420 3150 0 0 {name=l280 lab=VSS}
C {capa.sym} 840 3120 0 0 {name=C57 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 880 3070 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 3090 0 0 {name=l281 lab=SP2}
C {lab_pin.sym} 840 3150 0 0 {name=l282 lab=SP2S5B}
C {nmos_lvt.sym} 1260 3120 0 0 {name=N43 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 1300 3070 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 3090 0 0 {name=l283 lab=SP2S5B}
C {lab_pin.sym} 1240 3120 0 0 {name=l284 lab=TRIMB5}
C {lab_pin.sym} 1280 3150 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 1280 3120 0 0 {name=l286 lab=VSS}
C {capa.sym} 1680 3120 0 0 {name=C58 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 3090 0 0 {name=l287 lab=SP2S5B}
C {lab_pin.sym} 1680 3150 0 0 {name=l288 lab=VSS}
C {capa.sym} 2100 3120 0 0 {name=C59 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 2140 3070 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 3090 0 0 {name=l289 lab=SP2}
C {lab_pin.sym} 2100 3150 0 0 {name=l290 lab=SP2S6A}
C {nmos_lvt.sym} 2520 3120 0 0 {name=N44 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 2560 3070 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 3090 0 0 {name=l291 lab=SP2S6A}
C {lab_pin.sym} 2500 3120 0 0 {name=l292 lab=TRIMB6}
C {lab_pin.sym} 2540 3150 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 2540 3120 0 0 {name=l294 lab=VSS}
C {capa.sym} 2940 3120 0 0 {name=C60 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2940 3090 0 0 {name=l295 lab=SP2S6A}
C {lab_pin.sym} 2940 3150 0 0 {name=l296 lab=VSS}
C {capa.sym} 0 3380 0 0 {name=C61 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 40 3330 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 3350 0 0 {name=l297 lab=SP2}
C {lab_pin.sym} 0 3410 0 0 {name=l298 lab=SP2S6B}
C {nmos_lvt.sym} 420 3380 0 0 {name=N45 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 460 3330 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 3350 0 0 {name=l299 lab=SP2S6B}
C {lab_pin.sym} 400 3380 0 0 {name=l300 lab=TRIMB6}
C {lab_pin.sym} 440 3410 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 440 3380 0 0 {name=l302 lab=VSS}
C {capa.sym} 840 3380 0 0 {name=C62 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 3350 0 0 {name=l303 lab=SP2S6B}
C {lab_pin.sym} 840 3410 0 0 {name=l304 lab=VSS}
C {capa.sym} 1260 3380 0 0 {name=C63 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 1300 3330 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 3350 0 0 {name=l305 lab=SP2}
C {lab_pin.sym} 1260 3410 0 0 {name=l306 lab=SP2S6C}
C {nmos_lvt.sym} 1680 3380 0 0 {name=N46 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 1720 3330 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 3350 0 0 {name=l307 lab=SP2S6C}
C {lab_pin.sym} 1660 3380 0 0 {name=l308 lab=TRIMB6}
C {lab_pin.sym} 1700 3410 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 1700 3380 0 0 {name=l310 lab=VSS}
C {capa.sym} 2100 3380 0 0 {name=C64 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 3350 0 0 {name=l311 lab=SP2S6C}
C {lab_pin.sym} 2100 3410 0 0 {name=l312 lab=VSS}
C {capa.sym} 2520 3380 0 0 {name=C65 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 2560 3330 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 3350 0 0 {name=l313 lab=SP2}
C {lab_pin.sym} 2520 3410 0 0 {name=l314 lab=SP2S6D}
C {nmos_lvt.sym} 2940 3380 0 0 {name=N47 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 2980 3330 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 3350 0 0 {name=l315 lab=SP2S6D}
C {lab_pin.sym} 2920 3380 0 0 {name=l316 lab=TRIMB6}
C {lab_pin.sym} 2960 3410 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 2960 3380 0 0 {name=l318 lab=VSS}
C {capa.sym} 0 3640 0 0 {name=C66 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 3610 0 0 {name=l319 lab=SP2S6D}
C {lab_pin.sym} 0 3670 0 0 {name=l320 lab=VSS}
C {capa.sym} 420 3640 0 0 {name=C67 m=1 value="\{51.8a*cscale\}"}
T {one LSB: balances the banks at code 64} 460 3590 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 3610 0 0 {name=l321 lab=SP2}
C {lab_pin.sym} 420 3670 0 0 {name=l322 lab=SP2SD}
C {nmos_lvt.sym} 840 3640 0 0 {name=N48 model=nmos_lvt nfin=1 m=1}
T {1 fin: always on, as the LSB switch} 880 3590 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 3610 0 0 {name=l323 lab=SP2SD}
C {lab_pin.sym} 820 3640 0 0 {name=l324 lab=VDD}
C {lab_pin.sym} 860 3670 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 860 3640 0 0 {name=l326 lab=VSS}
C {capa.sym} 1260 3640 0 0 {name=C68 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 3610 0 0 {name=l327 lab=SP2SD}
C {lab_pin.sym} 1260 3670 0 0 {name=l328 lab=VSS}
C {capa.sym} 1680 3640 0 0 {name=C69 m=1 value="\{51.8a*cscale\}"}
T {51.8 aF: 1 x the LSB through its switch node, binary at ss} 1720 3590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 3610 0 0 {name=l329 lab=SN1}
C {lab_pin.sym} 1680 3670 0 0 {name=l330 lab=SN1S0}
C {nmos_lvt.sym} 2100 3640 0 0 {name=N49 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 2140 3590 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 3610 0 0 {name=l331 lab=SN1S0}
C {lab_pin.sym} 2080 3640 0 0 {name=l332 lab=TRIMB0}
C {lab_pin.sym} 2120 3670 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} 2120 3640 0 0 {name=l334 lab=VSS}
C {capa.sym} 2520 3640 0 0 {name=C70 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 3610 0 0 {name=l335 lab=SN1S0}
C {lab_pin.sym} 2520 3670 0 0 {name=l336 lab=VSS}
C {capa.sym} 2940 3640 0 0 {name=C71 m=1 value="\{77.2a*cscale\}"}
T {77.2 aF: 2 x the LSB through its switch node, binary at ss} 2980 3590 0 0 0.15 0.15 {}
C {lab_pin.sym} 2940 3610 0 0 {name=l337 lab=SN1}
C {lab_pin.sym} 2940 3670 0 0 {name=l338 lab=SN1S1}
C {nmos_lvt.sym} 0 3900 0 0 {name=N50 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 40 3850 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3870 0 0 {name=l339 lab=SN1S1}
C {lab_pin.sym} -20 3900 0 0 {name=l340 lab=TRIMB1}
C {lab_pin.sym} 20 3930 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 20 3900 0 0 {name=l342 lab=VSS}
C {capa.sym} 420 3900 0 0 {name=C72 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 3870 0 0 {name=l343 lab=SN1S1}
C {lab_pin.sym} 420 3930 0 0 {name=l344 lab=VSS}
C {capa.sym} 840 3900 0 0 {name=C73 m=1 value="\{117.6a*cscale\}"}
T {117.6 aF: 4 x the LSB through its switch node, binary at ss} 880 3850 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 3870 0 0 {name=l345 lab=SN1}
C {lab_pin.sym} 840 3930 0 0 {name=l346 lab=SN1S2}
C {nmos_lvt.sym} 1260 3900 0 0 {name=N51 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 1300 3850 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 3870 0 0 {name=l347 lab=SN1S2}
C {lab_pin.sym} 1240 3900 0 0 {name=l348 lab=TRIMB2}
C {lab_pin.sym} 1280 3930 0 0 {name=l349 lab=VSS}
C {lab_pin.sym} 1280 3900 0 0 {name=l350 lab=VSS}
C {capa.sym} 1680 3900 0 0 {name=C74 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 3870 0 0 {name=l351 lab=SN1S2}
C {lab_pin.sym} 1680 3930 0 0 {name=l352 lab=VSS}
C {capa.sym} 2100 3900 0 0 {name=C75 m=1 value="\{184.3a*cscale\}"}
T {184.3 aF: 8 x the LSB through its switch node, binary at ss} 2140 3850 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 3870 0 0 {name=l353 lab=SN1}
C {lab_pin.sym} 2100 3930 0 0 {name=l354 lab=SN1S3}
C {nmos_lvt.sym} 2520 3900 0 0 {name=N52 model=nmos_lvt nfin=1 m=1}
T {1 fin: R*C under 2 ps at ss} 2560 3850 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 3870 0 0 {name=l355 lab=SN1S3}
C {lab_pin.sym} 2500 3900 0 0 {name=l356 lab=TRIMB3}
C {lab_pin.sym} 2540 3930 0 0 {name=l357 lab=VSS}
C {lab_pin.sym} 2540 3900 0 0 {name=l358 lab=VSS}
C {capa.sym} 2940 3900 0 0 {name=C76 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2940 3870 0 0 {name=l359 lab=SN1S3}
C {lab_pin.sym} 2940 3930 0 0 {name=l360 lab=VSS}
C {capa.sym} 0 4160 0 0 {name=C77 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 40 4110 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 4130 0 0 {name=l361 lab=SN1}
C {lab_pin.sym} 0 4190 0 0 {name=l362 lab=SN1S4A}
C {nmos_lvt.sym} 420 4160 0 0 {name=N53 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 460 4110 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 4130 0 0 {name=l363 lab=SN1S4A}
C {lab_pin.sym} 400 4160 0 0 {name=l364 lab=TRIMB4}
C {lab_pin.sym} 440 4190 0 0 {name=l365 lab=VSS}
C {lab_pin.sym} 440 4160 0 0 {name=l366 lab=VSS}
C {capa.sym} 840 4160 0 0 {name=C78 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 4130 0 0 {name=l367 lab=SN1S4A}
C {lab_pin.sym} 840 4190 0 0 {name=l368 lab=VSS}
C {capa.sym} 1260 4160 0 0 {name=C79 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 1300 4110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 4130 0 0 {name=l369 lab=SN1}
C {lab_pin.sym} 1260 4190 0 0 {name=l370 lab=SN1S5A}
C {nmos_lvt.sym} 1680 4160 0 0 {name=N54 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 1720 4110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 4130 0 0 {name=l371 lab=SN1S5A}
C {lab_pin.sym} 1660 4160 0 0 {name=l372 lab=TRIMB5}
C {lab_pin.sym} 1700 4190 0 0 {name=l373 lab=VSS}
C {lab_pin.sym} 1700 4160 0 0 {name=l374 lab=VSS}
C {capa.sym} 2100 4160 0 0 {name=C80 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 4130 0 0 {name=l375 lab=SN1S5A}
C {lab_pin.sym} 2100 4190 0 0 {name=l376 lab=VSS}
C {capa.sym} 2520 4160 0 0 {name=C81 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 2560 4110 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 4130 0 0 {name=l377 lab=SN1}
C {lab_pin.sym} 2520 4190 0 0 {name=l378 lab=SN1S5B}
C {nmos_lvt.sym} 2940 4160 0 0 {name=N55 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 2980 4110 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 4130 0 0 {name=l379 lab=SN1S5B}
C {lab_pin.sym} 2920 4160 0 0 {name=l380 lab=TRIMB5}
C {lab_pin.sym} 2960 4190 0 0 {name=l381 lab=VSS}
C {lab_pin.sym} 2960 4160 0 0 {name=l382 lab=VSS}
C {capa.sym} 0 4420 0 0 {name=C82 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 4390 0 0 {name=l383 lab=SN1S5B}
C {lab_pin.sym} 0 4450 0 0 {name=l384 lab=VSS}
C {capa.sym} 420 4420 0 0 {name=C83 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 460 4370 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 4390 0 0 {name=l385 lab=SN1}
C {lab_pin.sym} 420 4450 0 0 {name=l386 lab=SN1S6A}
C {nmos_lvt.sym} 840 4420 0 0 {name=N56 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 880 4370 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 4390 0 0 {name=l387 lab=SN1S6A}
C {lab_pin.sym} 820 4420 0 0 {name=l388 lab=TRIMB6}
C {lab_pin.sym} 860 4450 0 0 {name=l389 lab=VSS}
C {lab_pin.sym} 860 4420 0 0 {name=l390 lab=VSS}
C {capa.sym} 1260 4420 0 0 {name=C84 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 4390 0 0 {name=l391 lab=SN1S6A}
C {lab_pin.sym} 1260 4450 0 0 {name=l392 lab=VSS}
C {capa.sym} 1680 4420 0 0 {name=C85 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 1720 4370 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 4390 0 0 {name=l393 lab=SN1}
C {lab_pin.sym} 1680 4450 0 0 {name=l394 lab=SN1S6B}
C {nmos_lvt.sym} 2100 4420 0 0 {name=N57 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 2140 4370 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 4390 0 0 {name=l395 lab=SN1S6B}
C {lab_pin.sym} 2080 4420 0 0 {name=l396 lab=TRIMB6}
C {lab_pin.sym} 2120 4450 0 0 {name=l397 lab=VSS}
C {lab_pin.sym} 2120 4420 0 0 {name=l398 lab=VSS}
C {capa.sym} 2520 4420 0 0 {name=C86 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 4390 0 0 {name=l399 lab=SN1S6B}
C {lab_pin.sym} 2520 4450 0 0 {name=l400 lab=VSS}
C {capa.sym} 2940 4420 0 0 {name=C87 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 2980 4370 0 0 0.15 0.15 {}
C {lab_pin.sym} 2940 4390 0 0 {name=l401 lab=SN1}
C {lab_pin.sym} 2940 4450 0 0 {name=l402 lab=SN1S6C}
C {nmos_lvt.sym} 0 4680 0 0 {name=N58 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 40 4630 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4650 0 0 {name=l403 lab=SN1S6C}
C {lab_pin.sym} -20 4680 0 0 {name=l404 lab=TRIMB6}
C {lab_pin.sym} 20 4710 0 0 {name=l405 lab=VSS}
C {lab_pin.sym} 20 4680 0 0 {name=l406 lab=VSS}
C {capa.sym} 420 4680 0 0 {name=C88 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 4650 0 0 {name=l407 lab=SN1S6C}
C {lab_pin.sym} 420 4710 0 0 {name=l408 lab=VSS}
C {capa.sym} 840 4680 0 0 {name=C89 m=1 value="\{313.2a*cscale\}"}
T {313.2 aF: one 16-LSB unit, bits 4 to 6 are 1, 2 and 4 equal units} 880 4630 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 4650 0 0 {name=l409 lab=SN1}
C {lab_pin.sym} 840 4710 0 0 {name=l410 lab=SN1S6D}
C {nmos_lvt.sym} 1260 4680 0 0 {name=N59 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps at ss} 1300 4630 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 4650 0 0 {name=l411 lab=SN1S6D}
C {lab_pin.sym} 1240 4680 0 0 {name=l412 lab=TRIMB6}
C {lab_pin.sym} 1280 4710 0 0 {name=l413 lab=VSS}
C {lab_pin.sym} 1280 4680 0 0 {name=l414 lab=VSS}
C {capa.sym} 1680 4680 0 0 {name=C90 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 4650 0 0 {name=l415 lab=SN1S6D}
C {lab_pin.sym} 1680 4710 0 0 {name=l416 lab=VSS}
C {capa.sym} 2100 4680 0 0 {name=C91 m=1 value="\{51.8a*cscale\}"}
T {one LSB: balances the banks at code 64} 2140 4630 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 4650 0 0 {name=l417 lab=SN1}
C {lab_pin.sym} 2100 4710 0 0 {name=l418 lab=SN1SD}
C {nmos_lvt.sym} 2520 4680 0 0 {name=N60 model=nmos_lvt nfin=1 m=1}
T {1 fin: always on, as the LSB switch} 2560 4630 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 4650 0 0 {name=l419 lab=SN1SD}
C {lab_pin.sym} 2500 4680 0 0 {name=l420 lab=VDD}
C {lab_pin.sym} 2540 4710 0 0 {name=l421 lab=VSS}
C {lab_pin.sym} 2540 4680 0 0 {name=l422 lab=VSS}
C {capa.sym} 2940 4680 0 0 {name=C92 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2940 4650 0 0 {name=l423 lab=SN1SD}
C {lab_pin.sym} 2940 4710 0 0 {name=l424 lab=VSS}
C {capa.sym} 0 4940 0 0 {name=C93 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 4910 0 0 {name=l425 lab=TRIMB0}
C {lab_pin.sym} 0 4970 0 0 {name=l426 lab=VSS}
C {capa.sym} 420 4940 0 0 {name=C94 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 4910 0 0 {name=l427 lab=TRIMB1}
C {lab_pin.sym} 420 4970 0 0 {name=l428 lab=VSS}
C {capa.sym} 840 4940 0 0 {name=C95 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 4910 0 0 {name=l429 lab=TRIMB2}
C {lab_pin.sym} 840 4970 0 0 {name=l430 lab=VSS}
C {capa.sym} 1260 4940 0 0 {name=C96 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 4910 0 0 {name=l431 lab=TRIMB3}
C {lab_pin.sym} 1260 4970 0 0 {name=l432 lab=VSS}
C {capa.sym} 1680 4940 0 0 {name=C97 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 4910 0 0 {name=l433 lab=TRIMB4}
C {lab_pin.sym} 1680 4970 0 0 {name=l434 lab=VSS}
C {capa.sym} 2100 4940 0 0 {name=C98 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 4910 0 0 {name=l435 lab=TRIMB5}
C {lab_pin.sym} 2100 4970 0 0 {name=l436 lab=VSS}
C {capa.sym} 2520 4940 0 0 {name=C99 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 4910 0 0 {name=l437 lab=TRIMB6}
C {lab_pin.sym} 2520 4970 0 0 {name=l438 lab=VSS}
