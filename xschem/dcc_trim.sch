v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=TRIM5}
C {ipin.sym} -200 -480 0 0 {name=p2 lab=TRIM4}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=TRIM3}
C {ipin.sym} -200 -560 0 0 {name=p4 lab=TRIM2}
C {ipin.sym} -200 -600 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -200 -640 0 0 {name=p6 lab=TRIM0}
C {iopin.sym} -200 -680 0 0 {name=p7 lab=SP1}
C {iopin.sym} -200 -720 0 0 {name=p8 lab=SP2}
C {iopin.sym} -200 -760 0 0 {name=p9 lab=SN1}
C {iopin.sym} -200 -800 0 0 {name=p10 lab=SN2}
C {iopin.sym} -200 -840 0 0 {name=p11 lab=VDD}
C {iopin.sym} -200 -880 0 0 {name=p12 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 40 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRIM0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TRIMB0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {nmos_lvt.sym} 420 0 0 0 {name=N2 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 460 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=TRIMB0}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=TRIM0}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
C {pmos_lvt.sym} 840 0 0 0 {name=N3 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 880 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=TRIM1}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=TRIMB1}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
C {nmos_lvt.sym} 1260 0 0 0 {name=N4 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 1300 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=TRIMB1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=TRIM1}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
C {pmos_lvt.sym} 1680 0 0 0 {name=N5 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 1720 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=TRIM2}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=TRIMB2}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VDD}
C {nmos_lvt.sym} 2100 0 0 0 {name=N6 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 2140 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=TRIMB2}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=TRIM2}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
C {pmos_lvt.sym} 0 220 0 0 {name=N7 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 40 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=TRIM3}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=TRIMB3}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=VDD}
C {nmos_lvt.sym} 420 220 0 0 {name=N8 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 460 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 190 0 0 {name=l29 lab=TRIMB3}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=TRIM3}
C {lab_pin.sym} 440 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 440 220 0 0 {name=l32 lab=VSS}
C {pmos_lvt.sym} 840 220 0 0 {name=N9 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 880 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 190 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 820 220 0 0 {name=l34 lab=TRIM4}
C {lab_pin.sym} 860 250 0 0 {name=l35 lab=TRIMB4}
C {lab_pin.sym} 860 220 0 0 {name=l36 lab=VDD}
C {nmos_lvt.sym} 1260 220 0 0 {name=N10 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 1300 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 190 0 0 {name=l37 lab=TRIMB4}
C {lab_pin.sym} 1240 220 0 0 {name=l38 lab=TRIM4}
C {lab_pin.sym} 1280 250 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1280 220 0 0 {name=l40 lab=VSS}
C {pmos_lvt.sym} 1680 220 0 0 {name=N11 model=pmos_lvt nfin=1 m=1}
T {1 fin: static code} 1720 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 190 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1660 220 0 0 {name=l42 lab=TRIM5}
C {lab_pin.sym} 1700 250 0 0 {name=l43 lab=TRIMB5}
C {lab_pin.sym} 1700 220 0 0 {name=l44 lab=VDD}
C {nmos_lvt.sym} 2100 220 0 0 {name=N12 model=nmos_lvt nfin=1 m=1}
T {1 fin: static code} 2140 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 190 0 0 {name=l45 lab=TRIMB5}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=TRIM5}
C {lab_pin.sym} 2120 250 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 220 0 0 {name=l48 lab=VSS}
C {capa.sym} 0 440 0 0 {name=C1 m=1 value="\{0.045f*cscale\}"}
T {45 aF: 1 x 10.5 aF in series with the 0.15 fF wire} 40 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 410 0 0 {name=l49 lab=SP1}
C {lab_pin.sym} 0 470 0 0 {name=l50 lab=SP1S0}
C {nmos_lvt.sym} 420 440 0 0 {name=N13 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 460 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 410 0 0 {name=l51 lab=SP1S0}
C {lab_pin.sym} 400 440 0 0 {name=l52 lab=TRIM0}
C {lab_pin.sym} 440 470 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 440 440 0 0 {name=l54 lab=VSS}
C {capa.sym} 840 440 0 0 {name=C2 m=1 value="\{0.068f*cscale\}"}
T {68 aF: 2 x 10.5 aF in series with the 0.15 fF wire} 880 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 410 0 0 {name=l55 lab=SP1}
C {lab_pin.sym} 840 470 0 0 {name=l56 lab=SP1S1}
C {nmos_lvt.sym} 1260 440 0 0 {name=N14 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 1300 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 410 0 0 {name=l57 lab=SP1S1}
C {lab_pin.sym} 1240 440 0 0 {name=l58 lab=TRIM1}
C {lab_pin.sym} 1280 470 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1280 440 0 0 {name=l60 lab=VSS}
C {capa.sym} 1680 440 0 0 {name=C3 m=1 value="\{0.103f*cscale\}"}
T {103 aF: 4 x 10.5 aF in series with the 0.15 fF wire} 1720 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 410 0 0 {name=l61 lab=SP1}
C {lab_pin.sym} 1680 470 0 0 {name=l62 lab=SP1S2}
C {nmos_lvt.sym} 2100 440 0 0 {name=N15 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 2140 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 410 0 0 {name=l63 lab=SP1S2}
C {lab_pin.sym} 2080 440 0 0 {name=l64 lab=TRIM2}
C {lab_pin.sym} 2120 470 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2120 440 0 0 {name=l66 lab=VSS}
C {capa.sym} 0 660 0 0 {name=C4 m=1 value="\{0.162f*cscale\}"}
T {162 aF: 8 x 10.5 aF in series with the 0.15 fF wire} 40 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 630 0 0 {name=l67 lab=SP1}
C {lab_pin.sym} 0 690 0 0 {name=l68 lab=SP1S3}
C {nmos_lvt.sym} 420 660 0 0 {name=N16 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 460 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 630 0 0 {name=l69 lab=SP1S3}
C {lab_pin.sym} 400 660 0 0 {name=l70 lab=TRIM3}
C {lab_pin.sym} 440 690 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 440 660 0 0 {name=l72 lab=VSS}
C {capa.sym} 840 660 0 0 {name=C5 m=1 value="\{0.264f*cscale\}"}
T {264 aF: 16 x 10.5 aF in series with the 0.15 fF wire} 880 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 630 0 0 {name=l73 lab=SP1}
C {lab_pin.sym} 840 690 0 0 {name=l74 lab=SP1S4}
C {nmos_lvt.sym} 1260 660 0 0 {name=N17 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps, small junction} 1300 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 630 0 0 {name=l75 lab=SP1S4}
C {lab_pin.sym} 1240 660 0 0 {name=l76 lab=TRIM4}
C {lab_pin.sym} 1280 690 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1280 660 0 0 {name=l78 lab=VSS}
C {capa.sym} 1680 660 0 0 {name=C6 m=1 value="\{0.448f*cscale\}"}
T {448 aF: 32 x 10.5 aF in series with the 0.15 fF wire} 1720 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 630 0 0 {name=l79 lab=SP1}
C {lab_pin.sym} 1680 690 0 0 {name=l80 lab=SP1S5}
C {nmos_lvt.sym} 2100 660 0 0 {name=N18 model=nmos_lvt nfin=1 m=4}
T {4 x 1 fin: R*C under 2 ps, small junction} 2140 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 630 0 0 {name=l81 lab=SP1S5}
C {lab_pin.sym} 2080 660 0 0 {name=l82 lab=TRIM5}
C {lab_pin.sym} 2120 690 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2120 660 0 0 {name=l84 lab=VSS}
C {capa.sym} 0 880 0 0 {name=C7 m=1 value="\{0.045f*cscale\}"}
T {45 aF: 1 x 10.5 aF in series with the 0.15 fF wire} 40 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 850 0 0 {name=l85 lab=SN2}
C {lab_pin.sym} 0 910 0 0 {name=l86 lab=SN2S0}
C {nmos_lvt.sym} 420 880 0 0 {name=N19 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 460 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 850 0 0 {name=l87 lab=SN2S0}
C {lab_pin.sym} 400 880 0 0 {name=l88 lab=TRIM0}
C {lab_pin.sym} 440 910 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 440 880 0 0 {name=l90 lab=VSS}
C {capa.sym} 840 880 0 0 {name=C8 m=1 value="\{0.068f*cscale\}"}
T {68 aF: 2 x 10.5 aF in series with the 0.15 fF wire} 880 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 850 0 0 {name=l91 lab=SN2}
C {lab_pin.sym} 840 910 0 0 {name=l92 lab=SN2S1}
C {nmos_lvt.sym} 1260 880 0 0 {name=N20 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 1300 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 850 0 0 {name=l93 lab=SN2S1}
C {lab_pin.sym} 1240 880 0 0 {name=l94 lab=TRIM1}
C {lab_pin.sym} 1280 910 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1280 880 0 0 {name=l96 lab=VSS}
C {capa.sym} 1680 880 0 0 {name=C9 m=1 value="\{0.103f*cscale\}"}
T {103 aF: 4 x 10.5 aF in series with the 0.15 fF wire} 1720 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 850 0 0 {name=l97 lab=SN2}
C {lab_pin.sym} 1680 910 0 0 {name=l98 lab=SN2S2}
C {nmos_lvt.sym} 2100 880 0 0 {name=N21 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 2140 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 850 0 0 {name=l99 lab=SN2S2}
C {lab_pin.sym} 2080 880 0 0 {name=l100 lab=TRIM2}
C {lab_pin.sym} 2120 910 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 2120 880 0 0 {name=l102 lab=VSS}
C {capa.sym} 0 1100 0 0 {name=C10 m=1 value="\{0.162f*cscale\}"}
T {162 aF: 8 x 10.5 aF in series with the 0.15 fF wire} 40 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1070 0 0 {name=l103 lab=SN2}
C {lab_pin.sym} 0 1130 0 0 {name=l104 lab=SN2S3}
C {nmos_lvt.sym} 420 1100 0 0 {name=N22 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 460 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1070 0 0 {name=l105 lab=SN2S3}
C {lab_pin.sym} 400 1100 0 0 {name=l106 lab=TRIM3}
C {lab_pin.sym} 440 1130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 440 1100 0 0 {name=l108 lab=VSS}
C {capa.sym} 840 1100 0 0 {name=C11 m=1 value="\{0.264f*cscale\}"}
T {264 aF: 16 x 10.5 aF in series with the 0.15 fF wire} 880 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 1070 0 0 {name=l109 lab=SN2}
C {lab_pin.sym} 840 1130 0 0 {name=l110 lab=SN2S4}
C {nmos_lvt.sym} 1260 1100 0 0 {name=N23 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps, small junction} 1300 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1070 0 0 {name=l111 lab=SN2S4}
C {lab_pin.sym} 1240 1100 0 0 {name=l112 lab=TRIM4}
C {lab_pin.sym} 1280 1130 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1280 1100 0 0 {name=l114 lab=VSS}
C {capa.sym} 1680 1100 0 0 {name=C12 m=1 value="\{0.448f*cscale\}"}
T {448 aF: 32 x 10.5 aF in series with the 0.15 fF wire} 1720 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 1070 0 0 {name=l115 lab=SN2}
C {lab_pin.sym} 1680 1130 0 0 {name=l116 lab=SN2S5}
C {nmos_lvt.sym} 2100 1100 0 0 {name=N24 model=nmos_lvt nfin=1 m=4}
T {4 x 1 fin: R*C under 2 ps, small junction} 2140 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1070 0 0 {name=l117 lab=SN2S5}
C {lab_pin.sym} 2080 1100 0 0 {name=l118 lab=TRIM5}
C {lab_pin.sym} 2120 1130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2120 1100 0 0 {name=l120 lab=VSS}
C {capa.sym} 0 1320 0 0 {name=C13 m=1 value="\{0.045f*cscale\}"}
T {45 aF: 1 x 10.5 aF in series with the 0.15 fF wire} 40 1310 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1290 0 0 {name=l121 lab=SP2}
C {lab_pin.sym} 0 1350 0 0 {name=l122 lab=SP2S0}
C {nmos_lvt.sym} 420 1320 0 0 {name=N25 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 460 1310 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1290 0 0 {name=l123 lab=SP2S0}
C {lab_pin.sym} 400 1320 0 0 {name=l124 lab=TRIMB0}
C {lab_pin.sym} 440 1350 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 440 1320 0 0 {name=l126 lab=VSS}
C {capa.sym} 840 1320 0 0 {name=C14 m=1 value="\{0.068f*cscale\}"}
T {68 aF: 2 x 10.5 aF in series with the 0.15 fF wire} 880 1310 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 1290 0 0 {name=l127 lab=SP2}
C {lab_pin.sym} 840 1350 0 0 {name=l128 lab=SP2S1}
C {nmos_lvt.sym} 1260 1320 0 0 {name=N26 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 1300 1310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1290 0 0 {name=l129 lab=SP2S1}
C {lab_pin.sym} 1240 1320 0 0 {name=l130 lab=TRIMB1}
C {lab_pin.sym} 1280 1350 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1280 1320 0 0 {name=l132 lab=VSS}
C {capa.sym} 1680 1320 0 0 {name=C15 m=1 value="\{0.103f*cscale\}"}
T {103 aF: 4 x 10.5 aF in series with the 0.15 fF wire} 1720 1310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 1290 0 0 {name=l133 lab=SP2}
C {lab_pin.sym} 1680 1350 0 0 {name=l134 lab=SP2S2}
C {nmos_lvt.sym} 2100 1320 0 0 {name=N27 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 2140 1310 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1290 0 0 {name=l135 lab=SP2S2}
C {lab_pin.sym} 2080 1320 0 0 {name=l136 lab=TRIMB2}
C {lab_pin.sym} 2120 1350 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 2120 1320 0 0 {name=l138 lab=VSS}
C {capa.sym} 0 1540 0 0 {name=C16 m=1 value="\{0.162f*cscale\}"}
T {162 aF: 8 x 10.5 aF in series with the 0.15 fF wire} 40 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1510 0 0 {name=l139 lab=SP2}
C {lab_pin.sym} 0 1570 0 0 {name=l140 lab=SP2S3}
C {nmos_lvt.sym} 420 1540 0 0 {name=N28 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 460 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1510 0 0 {name=l141 lab=SP2S3}
C {lab_pin.sym} 400 1540 0 0 {name=l142 lab=TRIMB3}
C {lab_pin.sym} 440 1570 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 440 1540 0 0 {name=l144 lab=VSS}
C {capa.sym} 840 1540 0 0 {name=C17 m=1 value="\{0.264f*cscale\}"}
T {264 aF: 16 x 10.5 aF in series with the 0.15 fF wire} 880 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 1510 0 0 {name=l145 lab=SP2}
C {lab_pin.sym} 840 1570 0 0 {name=l146 lab=SP2S4}
C {nmos_lvt.sym} 1260 1540 0 0 {name=N29 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps, small junction} 1300 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1510 0 0 {name=l147 lab=SP2S4}
C {lab_pin.sym} 1240 1540 0 0 {name=l148 lab=TRIMB4}
C {lab_pin.sym} 1280 1570 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1280 1540 0 0 {name=l150 lab=VSS}
C {capa.sym} 1680 1540 0 0 {name=C18 m=1 value="\{0.448f*cscale\}"}
T {448 aF: 32 x 10.5 aF in series with the 0.15 fF wire} 1720 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 1510 0 0 {name=l151 lab=SP2}
C {lab_pin.sym} 1680 1570 0 0 {name=l152 lab=SP2S5}
C {nmos_lvt.sym} 2100 1540 0 0 {name=N30 model=nmos_lvt nfin=1 m=4}
T {4 x 1 fin: R*C under 2 ps, small junction} 2140 1530 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1510 0 0 {name=l153 lab=SP2S5}
C {lab_pin.sym} 2080 1540 0 0 {name=l154 lab=TRIMB5}
C {lab_pin.sym} 2120 1570 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2120 1540 0 0 {name=l156 lab=VSS}
C {capa.sym} 0 1760 0 0 {name=C19 m=1 value="\{0.045f*cscale\}"}
T {45 aF: 1 x 10.5 aF in series with the 0.15 fF wire} 40 1750 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1730 0 0 {name=l157 lab=SN1}
C {lab_pin.sym} 0 1790 0 0 {name=l158 lab=SN1S0}
C {nmos_lvt.sym} 420 1760 0 0 {name=N31 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 460 1750 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1730 0 0 {name=l159 lab=SN1S0}
C {lab_pin.sym} 400 1760 0 0 {name=l160 lab=TRIMB0}
C {lab_pin.sym} 440 1790 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 440 1760 0 0 {name=l162 lab=VSS}
C {capa.sym} 840 1760 0 0 {name=C20 m=1 value="\{0.068f*cscale\}"}
T {68 aF: 2 x 10.5 aF in series with the 0.15 fF wire} 880 1750 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 1730 0 0 {name=l163 lab=SN1}
C {lab_pin.sym} 840 1790 0 0 {name=l164 lab=SN1S1}
C {nmos_lvt.sym} 1260 1760 0 0 {name=N32 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 1300 1750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1730 0 0 {name=l165 lab=SN1S1}
C {lab_pin.sym} 1240 1760 0 0 {name=l166 lab=TRIMB1}
C {lab_pin.sym} 1280 1790 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1280 1760 0 0 {name=l168 lab=VSS}
C {capa.sym} 1680 1760 0 0 {name=C21 m=1 value="\{0.103f*cscale\}"}
T {103 aF: 4 x 10.5 aF in series with the 0.15 fF wire} 1720 1750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 1730 0 0 {name=l169 lab=SN1}
C {lab_pin.sym} 1680 1790 0 0 {name=l170 lab=SN1S2}
C {nmos_lvt.sym} 2100 1760 0 0 {name=N33 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 2140 1750 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1730 0 0 {name=l171 lab=SN1S2}
C {lab_pin.sym} 2080 1760 0 0 {name=l172 lab=TRIMB2}
C {lab_pin.sym} 2120 1790 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 2120 1760 0 0 {name=l174 lab=VSS}
C {capa.sym} 0 1980 0 0 {name=C22 m=1 value="\{0.162f*cscale\}"}
T {162 aF: 8 x 10.5 aF in series with the 0.15 fF wire} 40 1970 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1950 0 0 {name=l175 lab=SN1}
C {lab_pin.sym} 0 2010 0 0 {name=l176 lab=SN1S3}
C {nmos_lvt.sym} 420 1980 0 0 {name=N34 model=nmos_lvt nfin=1 m=1}
T {1 x 1 fin: R*C under 2 ps, small junction} 460 1970 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1950 0 0 {name=l177 lab=SN1S3}
C {lab_pin.sym} 400 1980 0 0 {name=l178 lab=TRIMB3}
C {lab_pin.sym} 440 2010 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 440 1980 0 0 {name=l180 lab=VSS}
C {capa.sym} 840 1980 0 0 {name=C23 m=1 value="\{0.264f*cscale\}"}
T {264 aF: 16 x 10.5 aF in series with the 0.15 fF wire} 880 1970 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 1950 0 0 {name=l181 lab=SN1}
C {lab_pin.sym} 840 2010 0 0 {name=l182 lab=SN1S4}
C {nmos_lvt.sym} 1260 1980 0 0 {name=N35 model=nmos_lvt nfin=1 m=2}
T {2 x 1 fin: R*C under 2 ps, small junction} 1300 1970 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1950 0 0 {name=l183 lab=SN1S4}
C {lab_pin.sym} 1240 1980 0 0 {name=l184 lab=TRIMB4}
C {lab_pin.sym} 1280 2010 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1280 1980 0 0 {name=l186 lab=VSS}
C {capa.sym} 1680 1980 0 0 {name=C24 m=1 value="\{0.448f*cscale\}"}
T {448 aF: 32 x 10.5 aF in series with the 0.15 fF wire} 1720 1970 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 1950 0 0 {name=l187 lab=SN1}
C {lab_pin.sym} 1680 2010 0 0 {name=l188 lab=SN1S5}
C {nmos_lvt.sym} 2100 1980 0 0 {name=N36 model=nmos_lvt nfin=1 m=4}
T {4 x 1 fin: R*C under 2 ps, small junction} 2140 1970 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1950 0 0 {name=l189 lab=SN1S5}
C {lab_pin.sym} 2080 1980 0 0 {name=l190 lab=TRIMB5}
C {lab_pin.sym} 2120 2010 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2120 1980 0 0 {name=l192 lab=VSS}
C {capa.sym} 0 2200 0 0 {name=C25 m=1 value="\{0.045f*cscale\}"}
T {one unit: centres code 32} 40 2190 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2170 0 0 {name=l193 lab=SP2}
C {lab_pin.sym} 0 2230 0 0 {name=l194 lab=SP2SD}
C {nmos_lvt.sym} 420 2200 0 0 {name=N37 model=nmos_lvt nfin=1 m=1}
T {1 fin: always on, matches a unit} 460 2190 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 2170 0 0 {name=l195 lab=SP2SD}
C {lab_pin.sym} 400 2200 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 440 2230 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 440 2200 0 0 {name=l198 lab=VSS}
C {capa.sym} 840 2200 0 0 {name=C26 m=1 value="\{0.045f*cscale\}"}
T {one unit: centres code 32} 880 2190 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 2170 0 0 {name=l199 lab=SN1}
C {lab_pin.sym} 840 2230 0 0 {name=l200 lab=SN1SD}
C {nmos_lvt.sym} 1260 2200 0 0 {name=N38 model=nmos_lvt nfin=1 m=1}
T {1 fin: always on, matches a unit} 1300 2190 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 2170 0 0 {name=l201 lab=SN1SD}
C {lab_pin.sym} 1240 2200 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 1280 2230 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1280 2200 0 0 {name=l204 lab=VSS}
C {capa.sym} 1680 2200 0 0 {name=C27 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 2170 0 0 {name=l205 lab=TRIMB0}
C {lab_pin.sym} 1680 2230 0 0 {name=l206 lab=VSS}
C {capa.sym} 2100 2200 0 0 {name=C28 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 2170 0 0 {name=l207 lab=TRIMB1}
C {lab_pin.sym} 2100 2230 0 0 {name=l208 lab=VSS}
C {capa.sym} 0 2420 0 0 {name=C29 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 2390 0 0 {name=l209 lab=TRIMB2}
C {lab_pin.sym} 0 2450 0 0 {name=l210 lab=VSS}
C {capa.sym} 420 2420 0 0 {name=C30 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 2390 0 0 {name=l211 lab=TRIMB3}
C {lab_pin.sym} 420 2450 0 0 {name=l212 lab=VSS}
C {capa.sym} 840 2420 0 0 {name=C31 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 2390 0 0 {name=l213 lab=TRIMB4}
C {lab_pin.sym} 840 2450 0 0 {name=l214 lab=VSS}
C {capa.sym} 1260 2420 0 0 {name=C32 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 2390 0 0 {name=l215 lab=TRIMB5}
C {lab_pin.sym} 1260 2450 0 0 {name=l216 lab=VSS}
C {capa.sym} 1680 2420 0 0 {name=C33 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 2390 0 0 {name=l217 lab=SP1S0}
C {lab_pin.sym} 1680 2450 0 0 {name=l218 lab=VSS}
C {capa.sym} 2100 2420 0 0 {name=C34 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 2390 0 0 {name=l219 lab=SP1S1}
C {lab_pin.sym} 2100 2450 0 0 {name=l220 lab=VSS}
C {capa.sym} 0 2640 0 0 {name=C35 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 2610 0 0 {name=l221 lab=SP1S2}
C {lab_pin.sym} 0 2670 0 0 {name=l222 lab=VSS}
C {capa.sym} 420 2640 0 0 {name=C36 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 2610 0 0 {name=l223 lab=SP1S3}
C {lab_pin.sym} 420 2670 0 0 {name=l224 lab=VSS}
C {capa.sym} 840 2640 0 0 {name=C37 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 2610 0 0 {name=l225 lab=SP1S4}
C {lab_pin.sym} 840 2670 0 0 {name=l226 lab=VSS}
C {capa.sym} 1260 2640 0 0 {name=C38 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 2610 0 0 {name=l227 lab=SP1S5}
C {lab_pin.sym} 1260 2670 0 0 {name=l228 lab=VSS}
C {capa.sym} 1680 2640 0 0 {name=C39 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 2610 0 0 {name=l229 lab=SN2S0}
C {lab_pin.sym} 1680 2670 0 0 {name=l230 lab=VSS}
C {capa.sym} 2100 2640 0 0 {name=C40 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 2610 0 0 {name=l231 lab=SN2S1}
C {lab_pin.sym} 2100 2670 0 0 {name=l232 lab=VSS}
C {capa.sym} 0 2860 0 0 {name=C41 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 2830 0 0 {name=l233 lab=SN2S2}
C {lab_pin.sym} 0 2890 0 0 {name=l234 lab=VSS}
C {capa.sym} 420 2860 0 0 {name=C42 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 2830 0 0 {name=l235 lab=SN2S3}
C {lab_pin.sym} 420 2890 0 0 {name=l236 lab=VSS}
C {capa.sym} 840 2860 0 0 {name=C43 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 2830 0 0 {name=l237 lab=SN2S4}
C {lab_pin.sym} 840 2890 0 0 {name=l238 lab=VSS}
C {capa.sym} 1260 2860 0 0 {name=C44 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 2830 0 0 {name=l239 lab=SN2S5}
C {lab_pin.sym} 1260 2890 0 0 {name=l240 lab=VSS}
C {capa.sym} 1680 2860 0 0 {name=C45 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 2830 0 0 {name=l241 lab=SP2S0}
C {lab_pin.sym} 1680 2890 0 0 {name=l242 lab=VSS}
C {capa.sym} 2100 2860 0 0 {name=C46 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 2830 0 0 {name=l243 lab=SP2S1}
C {lab_pin.sym} 2100 2890 0 0 {name=l244 lab=VSS}
C {capa.sym} 0 3080 0 0 {name=C47 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 3050 0 0 {name=l245 lab=SP2S2}
C {lab_pin.sym} 0 3110 0 0 {name=l246 lab=VSS}
C {capa.sym} 420 3080 0 0 {name=C48 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 3050 0 0 {name=l247 lab=SP2S3}
C {lab_pin.sym} 420 3110 0 0 {name=l248 lab=VSS}
C {capa.sym} 840 3080 0 0 {name=C49 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 3050 0 0 {name=l249 lab=SP2S4}
C {lab_pin.sym} 840 3110 0 0 {name=l250 lab=VSS}
C {capa.sym} 1260 3080 0 0 {name=C50 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 3050 0 0 {name=l251 lab=SP2S5}
C {lab_pin.sym} 1260 3110 0 0 {name=l252 lab=VSS}
C {capa.sym} 1680 3080 0 0 {name=C51 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 3050 0 0 {name=l253 lab=SN1S0}
C {lab_pin.sym} 1680 3110 0 0 {name=l254 lab=VSS}
C {capa.sym} 2100 3080 0 0 {name=C52 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 3050 0 0 {name=l255 lab=SN1S1}
C {lab_pin.sym} 2100 3110 0 0 {name=l256 lab=VSS}
C {capa.sym} 0 3300 0 0 {name=C53 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 3270 0 0 {name=l257 lab=SN1S2}
C {lab_pin.sym} 0 3330 0 0 {name=l258 lab=VSS}
C {capa.sym} 420 3300 0 0 {name=C54 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 3270 0 0 {name=l259 lab=SN1S3}
C {lab_pin.sym} 420 3330 0 0 {name=l260 lab=VSS}
C {capa.sym} 840 3300 0 0 {name=C55 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 3270 0 0 {name=l261 lab=SN1S4}
C {lab_pin.sym} 840 3330 0 0 {name=l262 lab=VSS}
C {capa.sym} 1260 3300 0 0 {name=C56 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 3270 0 0 {name=l263 lab=SN1S5}
C {lab_pin.sym} 1260 3330 0 0 {name=l264 lab=VSS}
C {capa.sym} 1680 3300 0 0 {name=C57 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 3270 0 0 {name=l265 lab=SP2SD}
C {lab_pin.sym} 1680 3330 0 0 {name=l266 lab=VSS}
C {capa.sym} 2100 3300 0 0 {name=C58 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 3270 0 0 {name=l267 lab=SN1SD}
C {lab_pin.sym} 2100 3330 0 0 {name=l268 lab=VSS}
