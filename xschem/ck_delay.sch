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
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=CKM}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {nmos_lvt.sym} 420 0 0 0 {name=N2 model=nmos_lvt nfin=12 m=1}
T {12 fins: rise and fall of CKD balanced} 460 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=CKM}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
C {pmos_lvt.sym} 840 0 0 0 {name=N3 model=pmos_lvt nfin=24 m=1}
T {24 fins: drives eleven clock pins and the wire} 880 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=CKM}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=CKD}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
C {nmos_lvt.sym} 1260 0 0 0 {name=N4 model=nmos_lvt nfin=17 m=1}
T {17 fins: fall matched to the rise} 1300 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=CKD}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=CKM}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
C {capa.sym} 1680 0 0 0 {name=C1 m=1 value="\{7f*cscale\}"}
T {7f: CKD later for the rank 3 crossing, trim code 127 still passes} 1720 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=CKM}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=VSS}
C {pmos_lvt.sym} 2100 0 0 0 {name=N5 model=pmos_lvt nfin=17 m=1}
T {17 fins: four times the old stage, half its mismatch} 2140 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l20 lab=CKB}
C {lab_pin.sym} 2120 30 0 0 {name=l21 lab=CKBM}
C {lab_pin.sym} 2120 0 0 0 {name=l22 lab=VDD}
C {nmos_lvt.sym} 2520 0 0 0 {name=N6 model=nmos_lvt nfin=12 m=1}
T {12 fins: rise and fall of CKD balanced} 2560 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 -30 0 0 {name=l23 lab=CKBM}
C {lab_pin.sym} 2500 0 0 0 {name=l24 lab=CKB}
C {lab_pin.sym} 2540 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 2540 0 0 0 {name=l26 lab=VSS}
C {pmos_lvt.sym} 2940 0 0 0 {name=N7 model=pmos_lvt nfin=24 m=1}
T {24 fins: drives eleven clock pins and the wire} 2980 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2920 0 0 0 {name=l28 lab=CKBM}
C {lab_pin.sym} 2960 30 0 0 {name=l29 lab=CKBD}
C {lab_pin.sym} 2960 0 0 0 {name=l30 lab=VDD}
C {nmos_lvt.sym} 0 260 0 0 {name=N8 model=nmos_lvt nfin=17 m=1}
T {17 fins: fall matched to the rise} 40 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=CKBD}
C {lab_pin.sym} -20 260 0 0 {name=l32 lab=CKBM}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l34 lab=VSS}
C {capa.sym} 420 260 0 0 {name=C2 m=1 value="\{7f*cscale\}"}
T {7f: CKD later for the rank 3 crossing, trim code 127 still passes} 460 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 230 0 0 {name=l35 lab=CKBM}
C {lab_pin.sym} 420 290 0 0 {name=l36 lab=VSS}
C {pmos_lvt.sym} 840 260 0 0 {name=N9 model=pmos_lvt nfin=2 m=1}
T {2 fins: pulls CKD and CKBD to cross} 880 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 230 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 820 260 0 0 {name=l38 lab=CKD}
C {lab_pin.sym} 860 290 0 0 {name=l39 lab=CKBD}
C {lab_pin.sym} 860 260 0 0 {name=l40 lab=VDD}
C {nmos_lvt.sym} 1260 260 0 0 {name=N10 model=nmos_lvt nfin=2 m=1}
T {2 fins: weak against the driver} 1300 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 230 0 0 {name=l41 lab=CKBD}
C {lab_pin.sym} 1240 260 0 0 {name=l42 lab=CKD}
C {lab_pin.sym} 1280 290 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1280 260 0 0 {name=l44 lab=VSS}
C {pmos_lvt.sym} 1680 260 0 0 {name=N11 model=pmos_lvt nfin=2 m=1}
T {2 fins: pulls CKD and CKBD to cross} 1720 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 230 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1660 260 0 0 {name=l46 lab=CKBD}
C {lab_pin.sym} 1700 290 0 0 {name=l47 lab=CKD}
C {lab_pin.sym} 1700 260 0 0 {name=l48 lab=VDD}
C {nmos_lvt.sym} 2100 260 0 0 {name=N12 model=nmos_lvt nfin=2 m=1}
T {2 fins: weak against the driver} 2140 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 230 0 0 {name=l49 lab=CKD}
C {lab_pin.sym} 2080 260 0 0 {name=l50 lab=CKBD}
C {lab_pin.sym} 2120 290 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2120 260 0 0 {name=l52 lab=VSS}
C {pmos_lvt.sym} 2520 260 0 0 {name=N13 model=pmos_lvt nfin=1 m=1}
T {1 fin: static replica input} 2560 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 230 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 2500 260 0 0 {name=l54 lab=SWAP}
C {lab_pin.sym} 2540 290 0 0 {name=l55 lab=SWAPB}
C {lab_pin.sym} 2540 260 0 0 {name=l56 lab=VDD}
C {nmos_lvt.sym} 2940 260 0 0 {name=N14 model=nmos_lvt nfin=1 m=1}
T {1 fin: static replica input} 2980 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 230 0 0 {name=l57 lab=SWAPB}
C {lab_pin.sym} 2920 260 0 0 {name=l58 lab=SWAP}
C {lab_pin.sym} 2960 290 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2960 260 0 0 {name=l60 lab=VSS}
C {capa.sym} 0 520 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 490 0 0 {name=l61 lab=CKM}
C {lab_pin.sym} 0 550 0 0 {name=l62 lab=VSS}
C {capa.sym} 420 520 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 490 0 0 {name=l63 lab=CKBM}
C {lab_pin.sym} 420 550 0 0 {name=l64 lab=VSS}
C {capa.sym} 840 520 0 0 {name=C5 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 490 0 0 {name=l65 lab=CKD}
C {lab_pin.sym} 840 550 0 0 {name=l66 lab=VSS}
C {capa.sym} 1260 520 0 0 {name=C6 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 490 0 0 {name=l67 lab=CKBD}
C {lab_pin.sym} 1260 550 0 0 {name=l68 lab=VSS}
C {capa.sym} 1680 520 0 0 {name=C7 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 490 0 0 {name=l69 lab=SWAPB}
C {lab_pin.sym} 1680 550 0 0 {name=l70 lab=VSS}
