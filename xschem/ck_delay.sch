v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ck_delay delayed stage clock} -300 -520 0 0 0.4 0.4 {}
C {ipin.sym} -300 -440 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 -400 0 0 {name=p2 lab=CKB}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=SWAP}
C {opin.sym} -300 -320 0 0 {name=p4 lab=CKD}
C {opin.sym} -300 -280 0 0 {name=p5 lab=CKBD}
C {opin.sym} -300 -240 0 0 {name=p6 lab=SWAPB}
C {iopin.sym} -300 -200 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=17 m=1}
T {17 fins: four times the old stage, half its mismatch} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=CKM1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {nmos_lvt.sym} 420 0 0 0 {name=N2 model=nmos_lvt nfin=12 m=1}
T {12 fins: rise and fall of CKD balanced} 460 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=CKM1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
C {pmos_lvt.sym} 840 0 0 0 {name=N3 model=pmos_lvt nfin=13 m=1}
T {13 fins: half the third stage, settles at ss} 880 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=CKM1}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=CKM2}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
C {nmos_lvt.sym} 1260 0 0 0 {name=N4 model=nmos_lvt nfin=9 m=1}
T {9 fins: rise and fall of CKD balanced} 1300 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=CKM2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=CKM1}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
C {pmos_lvt.sym} 1680 0 0 0 {name=N5 model=pmos_lvt nfin=32 m=1}
T {32 fins: fanout two into the output stage} 1720 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=CKM2}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=CKM3}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VDD}
C {nmos_lvt.sym} 2100 0 0 0 {name=N6 model=nmos_lvt nfin=23 m=1}
T {23 fins: fall matched to the rise} 2140 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=CKM3}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=CKM2}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
C {pmos_lvt.sym} 2520 0 0 0 {name=N7 model=pmos_lvt nfin=64 m=1}
T {64 fins: sharp CKD edges into the eleven cells' 379 fins} 2560 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=CKM3}
C {lab_pin.sym} 2540 30 0 0 {name=l27 lab=CKD}
C {lab_pin.sym} 2540 0 0 0 {name=l28 lab=VDD}
C {nmos_lvt.sym} 2940 0 0 0 {name=N8 model=nmos_lvt nfin=45 m=1}
T {45 fins: fall matched to the rise} 2980 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 -30 0 0 {name=l29 lab=CKD}
C {lab_pin.sym} 2920 0 0 0 {name=l30 lab=CKM3}
C {lab_pin.sym} 2960 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2960 0 0 0 {name=l32 lab=VSS}
C {capa.sym} 0 260 0 0 {name=C1 m=1 value="\{3.5f*cscale\}"}
T {3.5f: sets CK to CKD for the rank 3 crossing, settles at ss} 40 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 230 0 0 {name=l33 lab=CKM1}
C {lab_pin.sym} 0 290 0 0 {name=l34 lab=VSS}
C {pmos_lvt.sym} 420 260 0 0 {name=N9 model=pmos_lvt nfin=17 m=1}
T {17 fins: four times the old stage, half its mismatch} 460 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 400 260 0 0 {name=l36 lab=CKB}
C {lab_pin.sym} 440 290 0 0 {name=l37 lab=CKBM1}
C {lab_pin.sym} 440 260 0 0 {name=l38 lab=VDD}
C {nmos_lvt.sym} 840 260 0 0 {name=N10 model=nmos_lvt nfin=12 m=1}
T {12 fins: rise and fall of CKD balanced} 880 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 230 0 0 {name=l39 lab=CKBM1}
C {lab_pin.sym} 820 260 0 0 {name=l40 lab=CKB}
C {lab_pin.sym} 860 290 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 860 260 0 0 {name=l42 lab=VSS}
C {pmos_lvt.sym} 1260 260 0 0 {name=N11 model=pmos_lvt nfin=13 m=1}
T {13 fins: half the third stage, settles at ss} 1300 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1240 260 0 0 {name=l44 lab=CKBM1}
C {lab_pin.sym} 1280 290 0 0 {name=l45 lab=CKBM2}
C {lab_pin.sym} 1280 260 0 0 {name=l46 lab=VDD}
C {nmos_lvt.sym} 1680 260 0 0 {name=N12 model=nmos_lvt nfin=9 m=1}
T {9 fins: rise and fall of CKD balanced} 1720 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 230 0 0 {name=l47 lab=CKBM2}
C {lab_pin.sym} 1660 260 0 0 {name=l48 lab=CKBM1}
C {lab_pin.sym} 1700 290 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1700 260 0 0 {name=l50 lab=VSS}
C {pmos_lvt.sym} 2100 260 0 0 {name=N13 model=pmos_lvt nfin=32 m=1}
T {32 fins: fanout two into the output stage} 2140 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 230 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 2080 260 0 0 {name=l52 lab=CKBM2}
C {lab_pin.sym} 2120 290 0 0 {name=l53 lab=CKBM3}
C {lab_pin.sym} 2120 260 0 0 {name=l54 lab=VDD}
C {nmos_lvt.sym} 2520 260 0 0 {name=N14 model=nmos_lvt nfin=23 m=1}
T {23 fins: fall matched to the rise} 2560 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 230 0 0 {name=l55 lab=CKBM3}
C {lab_pin.sym} 2500 260 0 0 {name=l56 lab=CKBM2}
C {lab_pin.sym} 2540 290 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2540 260 0 0 {name=l58 lab=VSS}
C {pmos_lvt.sym} 2940 260 0 0 {name=N15 model=pmos_lvt nfin=64 m=1}
T {64 fins: sharp CKD edges into the eleven cells' 379 fins} 2980 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 230 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2920 260 0 0 {name=l60 lab=CKBM3}
C {lab_pin.sym} 2960 290 0 0 {name=l61 lab=CKBD}
C {lab_pin.sym} 2960 260 0 0 {name=l62 lab=VDD}
C {nmos_lvt.sym} 0 520 0 0 {name=N16 model=nmos_lvt nfin=45 m=1}
T {45 fins: fall matched to the rise} 40 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 490 0 0 {name=l63 lab=CKBD}
C {lab_pin.sym} -20 520 0 0 {name=l64 lab=CKBM3}
C {lab_pin.sym} 20 550 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l66 lab=VSS}
C {capa.sym} 420 520 0 0 {name=C2 m=1 value="\{3.5f*cscale\}"}
T {3.5f: sets CK to CKD for the rank 3 crossing, settles at ss} 460 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 490 0 0 {name=l67 lab=CKBM1}
C {lab_pin.sym} 420 550 0 0 {name=l68 lab=VSS}
C {pmos_lvt.sym} 840 520 0 0 {name=N17 model=pmos_lvt nfin=2 m=1}
T {2 fins: pulls CKD and CKBD to cross} 880 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 490 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 820 520 0 0 {name=l70 lab=CKD}
C {lab_pin.sym} 860 550 0 0 {name=l71 lab=CKBD}
C {lab_pin.sym} 860 520 0 0 {name=l72 lab=VDD}
C {nmos_lvt.sym} 1260 520 0 0 {name=N18 model=nmos_lvt nfin=2 m=1}
T {2 fins: weak against the driver} 1300 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 490 0 0 {name=l73 lab=CKBD}
C {lab_pin.sym} 1240 520 0 0 {name=l74 lab=CKD}
C {lab_pin.sym} 1280 550 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1280 520 0 0 {name=l76 lab=VSS}
C {pmos_lvt.sym} 1680 520 0 0 {name=N19 model=pmos_lvt nfin=2 m=1}
T {2 fins: pulls CKD and CKBD to cross} 1720 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 490 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1660 520 0 0 {name=l78 lab=CKBD}
C {lab_pin.sym} 1700 550 0 0 {name=l79 lab=CKD}
C {lab_pin.sym} 1700 520 0 0 {name=l80 lab=VDD}
C {nmos_lvt.sym} 2100 520 0 0 {name=N20 model=nmos_lvt nfin=2 m=1}
T {2 fins: weak against the driver} 2140 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 490 0 0 {name=l81 lab=CKD}
C {lab_pin.sym} 2080 520 0 0 {name=l82 lab=CKBD}
C {lab_pin.sym} 2120 550 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2120 520 0 0 {name=l84 lab=VSS}
C {pmos_lvt.sym} 2520 520 0 0 {name=N21 model=pmos_lvt nfin=1 m=1}
T {1 fin: static replica input} 2560 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 490 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 2500 520 0 0 {name=l86 lab=SWAP}
C {lab_pin.sym} 2540 550 0 0 {name=l87 lab=SWAPB}
C {lab_pin.sym} 2540 520 0 0 {name=l88 lab=VDD}
C {nmos_lvt.sym} 2940 520 0 0 {name=N22 model=nmos_lvt nfin=1 m=1}
T {1 fin: static replica input} 2980 470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 490 0 0 {name=l89 lab=SWAPB}
C {lab_pin.sym} 2920 520 0 0 {name=l90 lab=SWAP}
C {lab_pin.sym} 2960 550 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2960 520 0 0 {name=l92 lab=VSS}
C {capa.sym} 0 780 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 750 0 0 {name=l93 lab=CKM1}
C {lab_pin.sym} 0 810 0 0 {name=l94 lab=VSS}
C {capa.sym} 420 780 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 750 0 0 {name=l95 lab=CKM2}
C {lab_pin.sym} 420 810 0 0 {name=l96 lab=VSS}
C {capa.sym} 840 780 0 0 {name=C5 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 750 0 0 {name=l97 lab=CKM3}
C {lab_pin.sym} 840 810 0 0 {name=l98 lab=VSS}
C {capa.sym} 1260 780 0 0 {name=C6 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 750 0 0 {name=l99 lab=CKBM1}
C {lab_pin.sym} 1260 810 0 0 {name=l100 lab=VSS}
C {capa.sym} 1680 780 0 0 {name=C7 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 750 0 0 {name=l101 lab=CKBM2}
C {lab_pin.sym} 1680 810 0 0 {name=l102 lab=VSS}
C {capa.sym} 2100 780 0 0 {name=C8 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 750 0 0 {name=l103 lab=CKBM3}
C {lab_pin.sym} 2100 810 0 0 {name=l104 lab=VSS}
C {capa.sym} 2520 780 0 0 {name=C9 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 750 0 0 {name=l105 lab=CKD}
C {lab_pin.sym} 2520 810 0 0 {name=l106 lab=VSS}
C {capa.sym} 2940 780 0 0 {name=C10 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2940 750 0 0 {name=l107 lab=CKBD}
C {lab_pin.sym} 2940 810 0 0 {name=l108 lab=VSS}
C {capa.sym} 0 1040 0 0 {name=C11 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 1010 0 0 {name=l109 lab=SWAPB}
C {lab_pin.sym} 0 1070 0 0 {name=l110 lab=VSS}
