v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch_hr half-rate latch} -300 -500 0 0 0.4 0.4 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=CK}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=CKB}
C {opin.sym} 1700 -280 0 0 {name=p4 lab=Q}
C {opin.sym} 1700 -240 0 0 {name=p5 lab=QB}
C {iopin.sym} 1700 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 1700 -160 0 0 {name=p7 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=16 m=1}
T {16 fins: D to QB fast against 1.6 fF of doubled wire} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=DI}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {pmos_lvt.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=16 m=1}
T {16 fins: opens into QB fast, see the ffe_delay guide} 440 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=DI}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=CKB}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=QB}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {nmos_lvt.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=16 m=1}
T {16 fins: opens into QB fast, see the ffe_delay guide} 840 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=QB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=DI}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {nmos_lvt.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=16 m=1}
T {16 fins: D to QB fast against 1.6 fF of doubled wire} 1240 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=DI}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=D}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {pmos_lvt.sym} 0 200 0 0 {name=N5 model=pmos_lvt nfin=16 m=1}
T {16 fins: Q drives a latch, a selector and 0.8 fF of wire} 40 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {nmos_lvt.sym} 400 200 0 0 {name=N6 model=nmos_lvt nfin=16 m=1}
T {16 fins: Q drives a latch, a selector and 0.8 fF of wire} 440 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=VSS}
C {pmos_lvt.sym} 800 200 0 0 {name=N7 model=pmos_lvt nfin=1 m=1}
T {1 fin: weak keeper, the input stage overrides it} 840 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 820 230 0 0 {name=l27 lab=KP}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=VDD}
C {pmos_lvt.sym} 1200 200 0 0 {name=N8 model=pmos_lvt nfin=1 m=1}
T {1 fin: cuts the keeper while transparent} 1240 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l29 lab=KP}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=QB}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=VDD}
C {nmos_lvt.sym} 0 400 0 0 {name=N9 model=nmos_lvt nfin=1 m=1}
T {1 fin: cuts the keeper while transparent} 40 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=QB}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=CKB}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=KN}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
C {nmos_lvt.sym} 400 400 0 0 {name=N10 model=nmos_lvt nfin=1 m=1}
T {1 fin: weak keeper, the input stage overrides it} 440 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=KN}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=VSS}
C {capa.sym} 0 700 0 0 {name=C1 m=1 value="\{cwire*wscale\}"}
T {local wire of DI} 20 690 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 670 0 0 {name=l41 lab=DI}
C {lab_pin.sym} 0 730 0 0 {name=l42 lab=VSS}
C {capa.sym} 200 700 0 0 {name=C2 m=1 value="\{cwire*wscale\}"}
T {local wire of QB} 220 690 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 670 0 0 {name=l43 lab=QB}
C {lab_pin.sym} 200 730 0 0 {name=l44 lab=VSS}
C {capa.sym} 400 700 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
T {local wire of KP} 420 690 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 670 0 0 {name=l45 lab=KP}
C {lab_pin.sym} 400 730 0 0 {name=l46 lab=VSS}
C {capa.sym} 600 700 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
T {local wire of KN} 620 690 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 670 0 0 {name=l47 lab=KN}
C {lab_pin.sym} 600 730 0 0 {name=l48 lab=VSS}
C {capa.sym} 800 700 0 0 {name=C5 m=1 value="\{cwire*wscale\}"}
T {local wire of Q} 820 690 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 670 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 800 730 0 0 {name=l50 lab=VSS}
