v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=CK}
C {ipin.sym} -200 -480 0 0 {name=p2 lab=CKB}
C {opin.sym} -200 -520 0 0 {name=p3 lab=CKD}
C {opin.sym} -200 -560 0 0 {name=p4 lab=CKBD}
C {iopin.sym} -200 -600 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -640 0 0 {name=p6 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=4 m=1}
T {4 fins: sets most of the delay} 40 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=CKM}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {nmos_lvt.sym} 420 0 0 0 {name=N2 model=nmos_lvt nfin=3 m=1}
T {3 fins: light load on CK and CKB} 460 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=CKM}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
C {pmos_lvt.sym} 0 220 0 0 {name=N3 model=pmos_lvt nfin=4 m=1}
T {4 fins: sets most of the delay} 40 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 190 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 20 250 0 0 {name=l11 lab=CKBM}
C {lab_pin.sym} 20 220 0 0 {name=l12 lab=VDD}
C {nmos_lvt.sym} 420 220 0 0 {name=N4 model=nmos_lvt nfin=3 m=1}
T {3 fins: light load on CK and CKB} 460 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 190 0 0 {name=l13 lab=CKBM}
C {lab_pin.sym} 400 220 0 0 {name=l14 lab=CKB}
C {lab_pin.sym} 440 250 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 440 220 0 0 {name=l16 lab=VSS}
C {pmos_lvt.sym} 840 0 0 0 {name=N5 model=pmos_lvt nfin=12 m=1}
T {12 fins: drives ten clock pins} 880 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=CKM}
C {lab_pin.sym} 860 30 0 0 {name=l19 lab=CKD}
C {lab_pin.sym} 860 0 0 0 {name=l20 lab=VDD}
C {nmos_lvt.sym} 1260 0 0 0 {name=N6 model=nmos_lvt nfin=8 m=1}
T {8 fins: fall close to the rise} 1300 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l21 lab=CKD}
C {lab_pin.sym} 1240 0 0 0 {name=l22 lab=CKM}
C {lab_pin.sym} 1280 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l24 lab=VSS}
C {pmos_lvt.sym} 840 220 0 0 {name=N7 model=pmos_lvt nfin=12 m=1}
T {12 fins: drives ten clock pins} 880 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 190 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 820 220 0 0 {name=l26 lab=CKBM}
C {lab_pin.sym} 860 250 0 0 {name=l27 lab=CKBD}
C {lab_pin.sym} 860 220 0 0 {name=l28 lab=VDD}
C {nmos_lvt.sym} 1260 220 0 0 {name=N8 model=nmos_lvt nfin=8 m=1}
T {8 fins: fall close to the rise} 1300 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 190 0 0 {name=l29 lab=CKBD}
C {lab_pin.sym} 1240 220 0 0 {name=l30 lab=CKBM}
C {lab_pin.sym} 1280 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 220 0 0 {name=l32 lab=VSS}
C {pmos_lvt.sym} 1680 0 0 0 {name=N9 model=pmos_lvt nfin=2 m=1}
T {2 fins: pulls CKD and CKBD to cross} 1720 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l34 lab=CKD}
C {lab_pin.sym} 1700 30 0 0 {name=l35 lab=CKBD}
C {lab_pin.sym} 1700 0 0 0 {name=l36 lab=VDD}
C {nmos_lvt.sym} 2100 0 0 0 {name=N10 model=nmos_lvt nfin=2 m=1}
T {2 fins: weak against the driver} 2140 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l37 lab=CKBD}
C {lab_pin.sym} 2080 0 0 0 {name=l38 lab=CKD}
C {lab_pin.sym} 2120 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l40 lab=VSS}
C {pmos_lvt.sym} 1680 220 0 0 {name=N11 model=pmos_lvt nfin=2 m=1}
T {2 fins: pulls CKD and CKBD to cross} 1720 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 190 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1660 220 0 0 {name=l42 lab=CKBD}
C {lab_pin.sym} 1700 250 0 0 {name=l43 lab=CKD}
C {lab_pin.sym} 1700 220 0 0 {name=l44 lab=VDD}
C {nmos_lvt.sym} 2100 220 0 0 {name=N12 model=nmos_lvt nfin=2 m=1}
T {2 fins: weak against the driver} 2140 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 190 0 0 {name=l45 lab=CKD}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=CKBD}
C {lab_pin.sym} 2120 250 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 220 0 0 {name=l48 lab=VSS}
C {capa.sym} 2520 100 0 0 {name=C1 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2520 70 0 0 {name=l49 lab=CKM}
C {lab_pin.sym} 2520 130 0 0 {name=l50 lab=VSS}
C {capa.sym} 2720 100 0 0 {name=C2 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2720 70 0 0 {name=l51 lab=CKBM}
C {lab_pin.sym} 2720 130 0 0 {name=l52 lab=VSS}
C {capa.sym} 2920 100 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2920 70 0 0 {name=l53 lab=CKD}
C {lab_pin.sym} 2920 130 0 0 {name=l54 lab=VSS}
C {capa.sym} 3120 100 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 3120 70 0 0 {name=l55 lab=CKBD}
C {lab_pin.sym} 3120 130 0 0 {name=l56 lab=VSS}
