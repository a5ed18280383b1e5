v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel2 half-rate selector} -300 -500 0 0 0.4 0.4 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=AB}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=BB}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=CK}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=CKB}
C {opin.sym} 1700 -160 0 0 {name=p7 lab=Y}
C {opin.sym} 1700 -120 0 0 {name=p8 lab=YB}
C {iopin.sym} 1700 -80 0 0 {name=p9 lab=VDD}
C {iopin.sym} 1700 -40 0 0 {name=p10 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=12 m=1}
T {12 fins: path offset of 0.36 ps at ss, not 0.54} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {nmos_lvt.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=12 m=1}
T {12 fins: path offset of 0.36 ps at ss, not 0.54} 440 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=IA}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {nmos_lvt.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=16 m=1}
T {16 fins: path offset of 0.36 ps at ss, not 0.54} 840 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=M}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=IA}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {pmos_lvt.sym} 1200 0 0 0 {name=N4 model=pmos_lvt nfin=16 m=1}
T {16 fins: path offset of 0.36 ps at ss, not 0.54} 1240 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=IA}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=CKB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=M}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {pmos_lvt.sym} 0 200 0 0 {name=N5 model=pmos_lvt nfin=12 m=1}
T {12 fins: path offset of 0.36 ps at ss, not 0.54} 40 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=B}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=IB}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {nmos_lvt.sym} 400 200 0 0 {name=N6 model=nmos_lvt nfin=12 m=1}
T {12 fins: path offset of 0.36 ps at ss, not 0.54} 440 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=B}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=VSS}
C {nmos_lvt.sym} 800 200 0 0 {name=N7 model=nmos_lvt nfin=16 m=1}
T {16 fins: path offset of 0.36 ps at ss, not 0.54} 840 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l25 lab=M}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=CKB}
C {lab_pin.sym} 820 230 0 0 {name=l27 lab=IB}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=VSS}
C {pmos_lvt.sym} 1200 200 0 0 {name=N8 model=pmos_lvt nfin=16 m=1}
T {16 fins: path offset of 0.36 ps at ss, not 0.54} 1240 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l29 lab=IB}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=M}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=VDD}
C {pmos_lvt.sym} 0 400 0 0 {name=N9 model=pmos_lvt nfin=16 m=1}
T {16 fins: less replica skew between the two locks, no rail at ss} 40 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=M}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=Y}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
C {nmos_lvt.sym} 400 400 0 0 {name=N10 model=nmos_lvt nfin=16 m=1}
T {16 fins: less replica skew between the two locks, no rail at ss} 440 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=M}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=VSS}
C {pmos_lvt.sym} 800 400 0 0 {name=N11 model=pmos_lvt nfin=12 m=1}
T {12 fins: path offset of 0.36 ps at ss, not 0.54} 840 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=AB}
C {lab_pin.sym} 820 430 0 0 {name=l43 lab=IAB}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=VDD}
C {nmos_lvt.sym} 1200 400 0 0 {name=N12 model=nmos_lvt nfin=12 m=1}
T {12 fins: path offset of 0.36 ps at ss, not 0.54} 1240 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 0 {name=l45 lab=IAB}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=AB}
C {lab_pin.sym} 1220 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=VSS}
C {nmos_lvt.sym} 0 600 0 0 {name=N13 model=nmos_lvt nfin=16 m=1}
T {16 fins: path offset of 0.36 ps at ss, not 0.54} 40 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=MB}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=IAB}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
C {pmos_lvt.sym} 400 600 0 0 {name=N14 model=pmos_lvt nfin=16 m=1}
T {16 fins: path offset of 0.36 ps at ss, not 0.54} 440 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=IAB}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=MB}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=VDD}
C {pmos_lvt.sym} 800 600 0 0 {name=N15 model=pmos_lvt nfin=12 m=1}
T {12 fins: path offset of 0.36 ps at ss, not 0.54} 840 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=BB}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=IBB}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=VDD}
C {nmos_lvt.sym} 1200 600 0 0 {name=N16 model=nmos_lvt nfin=12 m=1}
T {12 fins: path offset of 0.36 ps at ss, not 0.54} 1240 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=IBB}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=BB}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=VSS}
C {nmos_lvt.sym} 0 800 0 0 {name=N17 model=nmos_lvt nfin=16 m=1}
T {16 fins: path offset of 0.36 ps at ss, not 0.54} 40 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=MB}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=CKB}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=IBB}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
C {pmos_lvt.sym} 400 800 0 0 {name=N18 model=pmos_lvt nfin=16 m=1}
T {16 fins: path offset of 0.36 ps at ss, not 0.54} 440 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 770 0 0 {name=l69 lab=IBB}
C {lab_pin.sym} 380 800 0 0 {name=l70 lab=CK}
C {lab_pin.sym} 420 830 0 0 {name=l71 lab=MB}
C {lab_pin.sym} 420 800 0 0 {name=l72 lab=VDD}
C {pmos_lvt.sym} 800 800 0 0 {name=N19 model=pmos_lvt nfin=16 m=1}
T {16 fins: less replica skew between the two locks, no rail at ss} 840 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 770 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l74 lab=MB}
C {lab_pin.sym} 820 830 0 0 {name=l75 lab=YB}
C {lab_pin.sym} 820 800 0 0 {name=l76 lab=VDD}
C {nmos_lvt.sym} 1200 800 0 0 {name=N20 model=nmos_lvt nfin=16 m=1}
T {16 fins: less replica skew between the two locks, no rail at ss} 1240 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 770 0 0 {name=l77 lab=YB}
C {lab_pin.sym} 1180 800 0 0 {name=l78 lab=MB}
C {lab_pin.sym} 1220 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l80 lab=VSS}
C {pmos_lvt.sym} 0 1000 0 0 {name=N21 model=pmos_lvt nfin=2 m=1}
T {2 fins: weak tie aligns the YB edge with Y} 40 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=Y}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=YB}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VDD}
C {nmos_lvt.sym} 400 1000 0 0 {name=N22 model=nmos_lvt nfin=2 m=1}
T {2 fins: weak tie aligns the YB edge with Y} 440 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 970 0 0 {name=l85 lab=YB}
C {lab_pin.sym} 380 1000 0 0 {name=l86 lab=Y}
C {lab_pin.sym} 420 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l88 lab=VSS}
C {pmos_lvt.sym} 800 1000 0 0 {name=N23 model=pmos_lvt nfin=2 m=1}
T {2 fins: weak tie aligns the Y edge with YB} 840 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 970 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l90 lab=YB}
C {lab_pin.sym} 820 1030 0 0 {name=l91 lab=Y}
C {lab_pin.sym} 820 1000 0 0 {name=l92 lab=VDD}
C {nmos_lvt.sym} 1200 1000 0 0 {name=N24 model=nmos_lvt nfin=2 m=1}
T {2 fins: weak tie aligns the Y edge with YB} 1240 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 970 0 0 {name=l93 lab=Y}
C {lab_pin.sym} 1180 1000 0 0 {name=l94 lab=YB}
C {lab_pin.sym} 1220 1030 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l96 lab=VSS}
C {capa.sym} 0 1300 0 0 {name=C1 m=1 value="\{cwire*wscale\}"}
T {local wire of IA} 20 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1270 0 0 {name=l97 lab=IA}
C {lab_pin.sym} 0 1330 0 0 {name=l98 lab=VSS}
C {capa.sym} 200 1300 0 0 {name=C2 m=1 value="\{cwire*wscale\}"}
T {local wire of IB} 220 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 1270 0 0 {name=l99 lab=IB}
C {lab_pin.sym} 200 1330 0 0 {name=l100 lab=VSS}
C {capa.sym} 400 1300 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
T {local wire of M} 420 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1270 0 0 {name=l101 lab=M}
C {lab_pin.sym} 400 1330 0 0 {name=l102 lab=VSS}
C {capa.sym} 600 1300 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
T {local wire of Y} 620 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 1270 0 0 {name=l103 lab=Y}
C {lab_pin.sym} 600 1330 0 0 {name=l104 lab=VSS}
C {capa.sym} 800 1300 0 0 {name=C5 m=1 value="\{cwire*wscale\}"}
T {local wire of IAB} 820 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1270 0 0 {name=l105 lab=IAB}
C {lab_pin.sym} 800 1330 0 0 {name=l106 lab=VSS}
C {capa.sym} 1000 1300 0 0 {name=C6 m=1 value="\{cwire*wscale\}"}
T {local wire of IBB} 1020 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1270 0 0 {name=l107 lab=IBB}
C {lab_pin.sym} 1000 1330 0 0 {name=l108 lab=VSS}
C {capa.sym} 1200 1300 0 0 {name=C7 m=1 value="\{cwire*wscale\}"}
T {local wire of MB} 1220 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1270 0 0 {name=l109 lab=MB}
C {lab_pin.sym} 1200 1330 0 0 {name=l110 lab=VSS}
C {capa.sym} 1400 1300 0 0 {name=C8 m=1 value="\{cwire*wscale\}"}
T {local wire of YB} 1420 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 1270 0 0 {name=l111 lab=YB}
C {lab_pin.sym} 1400 1330 0 0 {name=l112 lab=VSS}
