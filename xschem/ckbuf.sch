v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=CKP}
C {ipin.sym} -200 -480 0 0 {name=p2 lab=CKN}
C {opin.sym} -200 -520 0 0 {name=p3 lab=CK}
C {opin.sym} -200 -560 0 0 {name=p4 lab=CKB}
C {opin.sym} -200 -600 0 0 {name=p5 lab=SP1}
C {opin.sym} -200 -640 0 0 {name=p6 lab=SP2}
C {opin.sym} -200 -680 0 0 {name=p7 lab=SN1}
C {opin.sym} -200 -720 0 0 {name=p8 lab=SN2}
C {iopin.sym} -200 -760 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 -800 0 0 {name=p10 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=16 m=1}
T {16 fins: keeps the pmos small against the resistor at ss} 40 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CKP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SP1U}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {res.sym} 420 0 0 0 {name=R1 m=1 value="\{3k*rscale\}"}
T {3k: rise settles in a half period at ss with the junctions} 460 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=SP1U}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=SP1}
C {nmos_lvt.sym} 840 0 0 0 {name=N2 model=nmos_lvt nfin=12 m=1}
T {12 fins: fast fall, trim acts on rise} 880 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 -30 0 0 {name=l7 lab=SP1}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=CKP}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l10 lab=VSS}
C {pmos_lvt.sym} 1260 0 0 0 {name=N3 model=pmos_lvt nfin=16 m=1}
T {16 fins: keeps the pmos small against the resistor at ss} 1300 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=SP1}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=SP2U}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=VDD}
C {res.sym} 1680 0 0 0 {name=R2 m=1 value="\{3k*rscale\}"}
T {3k: rise settles in a half period at ss with the junctions} 1720 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 -30 0 0 {name=l15 lab=SP2U}
C {lab_pin.sym} 1680 30 0 0 {name=l16 lab=SP2}
C {nmos_lvt.sym} 2100 0 0 0 {name=N4 model=nmos_lvt nfin=12 m=1}
T {12 fins: fast fall, trim acts on rise} 2140 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l17 lab=SP2}
C {lab_pin.sym} 2080 0 0 0 {name=l18 lab=SP1}
C {lab_pin.sym} 2120 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l20 lab=VSS}
C {pmos_lvt.sym} 0 220 0 0 {name=N5 model=pmos_lvt nfin=8 m=1}
T {8 fins: squares the slow rise} 40 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=SP2}
C {lab_pin.sym} 20 250 0 0 {name=l23 lab=CP}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=VDD}
C {nmos_lvt.sym} 420 220 0 0 {name=N6 model=nmos_lvt nfin=6 m=1}
T {6 fins: balances ss rise and fall} 460 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 190 0 0 {name=l25 lab=CP}
C {lab_pin.sym} 400 220 0 0 {name=l26 lab=SP2}
C {lab_pin.sym} 440 250 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 440 220 0 0 {name=l28 lab=VSS}
C {pmos_lvt.sym} 840 220 0 0 {name=N7 model=pmos_lvt nfin=28 m=1}
T {28 fins: CK spine and 10 clock pins} 880 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 190 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 820 220 0 0 {name=l30 lab=CP}
C {lab_pin.sym} 860 250 0 0 {name=l31 lab=CK}
C {lab_pin.sym} 860 220 0 0 {name=l32 lab=VDD}
C {nmos_lvt.sym} 1260 220 0 0 {name=N8 model=nmos_lvt nfin=20 m=1}
T {20 fins: equal edges at ss} 1300 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 190 0 0 {name=l33 lab=CK}
C {lab_pin.sym} 1240 220 0 0 {name=l34 lab=CP}
C {lab_pin.sym} 1280 250 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1280 220 0 0 {name=l36 lab=VSS}
C {pmos_lvt.sym} 1680 220 0 0 {name=N9 model=pmos_lvt nfin=16 m=1}
T {16 fins: keeps the pmos small against the resistor at ss} 1720 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 190 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1660 220 0 0 {name=l38 lab=CKN}
C {lab_pin.sym} 1700 250 0 0 {name=l39 lab=SN1U}
C {lab_pin.sym} 1700 220 0 0 {name=l40 lab=VDD}
C {res.sym} 2100 220 0 0 {name=R3 m=1 value="\{3k*rscale\}"}
T {3k: rise settles in a half period at ss with the junctions} 2140 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 190 0 0 {name=l41 lab=SN1U}
C {lab_pin.sym} 2100 250 0 0 {name=l42 lab=SN1}
C {nmos_lvt.sym} 0 440 0 0 {name=N10 model=nmos_lvt nfin=12 m=1}
T {12 fins: fast fall, trim acts on rise} 40 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 410 0 0 {name=l43 lab=SN1}
C {lab_pin.sym} -20 440 0 0 {name=l44 lab=CKN}
C {lab_pin.sym} 20 470 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l46 lab=VSS}
C {pmos_lvt.sym} 420 440 0 0 {name=N11 model=pmos_lvt nfin=16 m=1}
T {16 fins: keeps the pmos small against the resistor at ss} 460 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 410 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 400 440 0 0 {name=l48 lab=SN1}
C {lab_pin.sym} 440 470 0 0 {name=l49 lab=SN2U}
C {lab_pin.sym} 440 440 0 0 {name=l50 lab=VDD}
C {res.sym} 840 440 0 0 {name=R4 m=1 value="\{3k*rscale\}"}
T {3k: rise settles in a half period at ss with the junctions} 880 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 410 0 0 {name=l51 lab=SN2U}
C {lab_pin.sym} 840 470 0 0 {name=l52 lab=SN2}
C {nmos_lvt.sym} 1260 440 0 0 {name=N12 model=nmos_lvt nfin=12 m=1}
T {12 fins: fast fall, trim acts on rise} 1300 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 410 0 0 {name=l53 lab=SN2}
C {lab_pin.sym} 1240 440 0 0 {name=l54 lab=SN1}
C {lab_pin.sym} 1280 470 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1280 440 0 0 {name=l56 lab=VSS}
C {pmos_lvt.sym} 1680 440 0 0 {name=N13 model=pmos_lvt nfin=8 m=1}
T {8 fins: squares the slow rise} 1720 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 410 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1660 440 0 0 {name=l58 lab=SN2}
C {lab_pin.sym} 1700 470 0 0 {name=l59 lab=CN}
C {lab_pin.sym} 1700 440 0 0 {name=l60 lab=VDD}
C {nmos_lvt.sym} 2100 440 0 0 {name=N14 model=nmos_lvt nfin=6 m=1}
T {6 fins: balances ss rise and fall} 2140 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 410 0 0 {name=l61 lab=CN}
C {lab_pin.sym} 2080 440 0 0 {name=l62 lab=SN2}
C {lab_pin.sym} 2120 470 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 440 0 0 {name=l64 lab=VSS}
C {pmos_lvt.sym} 0 660 0 0 {name=N15 model=pmos_lvt nfin=28 m=1}
T {28 fins: CK spine and 10 clock pins} 40 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=CN}
C {lab_pin.sym} 20 690 0 0 {name=l67 lab=CKB}
C {lab_pin.sym} 20 660 0 0 {name=l68 lab=VDD}
C {nmos_lvt.sym} 420 660 0 0 {name=N16 model=nmos_lvt nfin=20 m=1}
T {20 fins: equal edges at ss} 460 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 630 0 0 {name=l69 lab=CKB}
C {lab_pin.sym} 400 660 0 0 {name=l70 lab=CN}
C {lab_pin.sym} 440 690 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 440 660 0 0 {name=l72 lab=VSS}
C {pmos_lvt.sym} 840 660 0 0 {name=N17 model=pmos_lvt nfin=2 m=1}
T {2 fins: aligns phases, weak against chain} 880 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 630 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 820 660 0 0 {name=l74 lab=CP}
C {lab_pin.sym} 860 690 0 0 {name=l75 lab=CN}
C {lab_pin.sym} 860 660 0 0 {name=l76 lab=VDD}
C {nmos_lvt.sym} 1260 660 0 0 {name=N18 model=nmos_lvt nfin=2 m=1}
T {2 fins: aligns phases, weak against chain} 1300 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 630 0 0 {name=l77 lab=CN}
C {lab_pin.sym} 1240 660 0 0 {name=l78 lab=CP}
C {lab_pin.sym} 1280 690 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1280 660 0 0 {name=l80 lab=VSS}
C {pmos_lvt.sym} 1680 660 0 0 {name=N19 model=pmos_lvt nfin=2 m=1}
T {2 fins: aligns phases, weak against chain} 1720 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 630 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1660 660 0 0 {name=l82 lab=CN}
C {lab_pin.sym} 1700 690 0 0 {name=l83 lab=CP}
C {lab_pin.sym} 1700 660 0 0 {name=l84 lab=VDD}
C {nmos_lvt.sym} 2100 660 0 0 {name=N20 model=nmos_lvt nfin=2 m=1}
T {2 fins: aligns phases, weak against chain} 2140 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 630 0 0 {name=l85 lab=CP}
C {lab_pin.sym} 2080 660 0 0 {name=l86 lab=CN}
C {lab_pin.sym} 2120 690 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2120 660 0 0 {name=l88 lab=VSS}
C {pmos_lvt.sym} 0 880 0 0 {name=N21 model=pmos_lvt nfin=4 m=1}
T {4 fins: pulls CK and CKB to cross} 40 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 850 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l90 lab=CK}
C {lab_pin.sym} 20 910 0 0 {name=l91 lab=CKB}
C {lab_pin.sym} 20 880 0 0 {name=l92 lab=VDD}
C {nmos_lvt.sym} 420 880 0 0 {name=N22 model=nmos_lvt nfin=4 m=1}
T {4 fins: pulls CK and CKB to cross} 460 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 850 0 0 {name=l93 lab=CKB}
C {lab_pin.sym} 400 880 0 0 {name=l94 lab=CK}
C {lab_pin.sym} 440 910 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 440 880 0 0 {name=l96 lab=VSS}
C {pmos_lvt.sym} 840 880 0 0 {name=N23 model=pmos_lvt nfin=4 m=1}
T {4 fins: pulls CK and CKB to cross} 880 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 850 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 820 880 0 0 {name=l98 lab=CKB}
C {lab_pin.sym} 860 910 0 0 {name=l99 lab=CK}
C {lab_pin.sym} 860 880 0 0 {name=l100 lab=VDD}
C {nmos_lvt.sym} 1260 880 0 0 {name=N24 model=nmos_lvt nfin=4 m=1}
T {4 fins: pulls CK and CKB to cross} 1300 870 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 850 0 0 {name=l101 lab=CK}
C {lab_pin.sym} 1240 880 0 0 {name=l102 lab=CKB}
C {lab_pin.sym} 1280 910 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1280 880 0 0 {name=l104 lab=VSS}
C {capa.sym} 1680 880 0 0 {name=C1 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 850 0 0 {name=l105 lab=SP1U}
C {lab_pin.sym} 1680 910 0 0 {name=l106 lab=VSS}
C {capa.sym} 2100 880 0 0 {name=C2 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 850 0 0 {name=l107 lab=SP1}
C {lab_pin.sym} 2100 910 0 0 {name=l108 lab=VSS}
C {capa.sym} 0 1100 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 1070 0 0 {name=l109 lab=SP2U}
C {lab_pin.sym} 0 1130 0 0 {name=l110 lab=VSS}
C {capa.sym} 420 1100 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 1070 0 0 {name=l111 lab=SP2}
C {lab_pin.sym} 420 1130 0 0 {name=l112 lab=VSS}
C {capa.sym} 840 1100 0 0 {name=C5 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 1070 0 0 {name=l113 lab=CP}
C {lab_pin.sym} 840 1130 0 0 {name=l114 lab=VSS}
C {capa.sym} 1260 1100 0 0 {name=C6 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 1070 0 0 {name=l115 lab=CK}
C {lab_pin.sym} 1260 1130 0 0 {name=l116 lab=VSS}
C {capa.sym} 1680 1100 0 0 {name=C7 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 1070 0 0 {name=l117 lab=SN1U}
C {lab_pin.sym} 1680 1130 0 0 {name=l118 lab=VSS}
C {capa.sym} 2100 1100 0 0 {name=C8 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 1070 0 0 {name=l119 lab=SN1}
C {lab_pin.sym} 2100 1130 0 0 {name=l120 lab=VSS}
C {capa.sym} 0 1320 0 0 {name=C9 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 1290 0 0 {name=l121 lab=SN2U}
C {lab_pin.sym} 0 1350 0 0 {name=l122 lab=VSS}
C {capa.sym} 420 1320 0 0 {name=C10 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 1290 0 0 {name=l123 lab=SN2}
C {lab_pin.sym} 420 1350 0 0 {name=l124 lab=VSS}
C {capa.sym} 840 1320 0 0 {name=C11 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 1290 0 0 {name=l125 lab=CN}
C {lab_pin.sym} 840 1350 0 0 {name=l126 lab=VSS}
C {capa.sym} 1260 1320 0 0 {name=C12 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 1290 0 0 {name=l127 lab=CKB}
C {lab_pin.sym} 1260 1350 0 0 {name=l128 lab=VSS}
