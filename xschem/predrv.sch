v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -250 0 0 {name=p2 lab=INB}
C {opin.sym} -400 -200 0 0 {name=p3 lab=OUT}
C {opin.sym} -400 -150 0 0 {name=p4 lab=OUTB}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}
C {pmos_lvt.sym} 0 -100 0 0 {name=N1 model=pmos_lvt nfin=2 m="\{units\}"}
T {units: parallel copies of the cell, set as each device's m because OSDI devices ignore an instance m on a subcircuit} 0 -400 0 0 0.2 0.2 {}
T {2 fins: smallest stage that keeps a lone bit at ss} 40 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=STAGE1}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {nmos_lvt.sym} 0 100 0 0 {name=N2 model=nmos_lvt nfin=2 m="\{units\}"}
T {2 fins: matches N1} 40 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=STAGE1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {pmos_lvt.sym} 400 -100 0 0 {name=N3 model=pmos_lvt nfin=3 m="\{units\}"}
T {3 fins: its rise only has to lead the other output's rise} 440 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=STAGE1}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=STAGE2}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=VDD}
C {nmos_lvt.sym} 400 100 0 0 {name=N4 model=nmos_lvt nfin=6 m="\{units\}"}
T {6 fins: fast fall starts the rising output} 440 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=STAGE2}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=STAGE1}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=VSS}
C {pmos_lvt.sym} 800 -100 0 0 {name=N5 model=pmos_lvt nfin=20 m="\{units\}"}
T {20 fins: the rise sets the delay, so it is made fast} 840 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=STAGE2}
C {lab_pin.sym} 820 -70 0 0 {name=l19 lab=OUTB}
C {lab_pin.sym} 820 -100 0 0 {name=l20 lab=VDD}
C {nmos_lvt.sym} 800 100 0 0 {name=N6 model=nmos_lvt nfin=14 m="\{units\}"}
T {14 fins: with N21 the stack pulls down about as hard as 6 fins} 840 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 70 0 0 {name=l21 lab=OUTB_STACK}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=STAGE2}
C {lab_pin.sym} 820 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l24 lab=VSS}
C {pmos_lvt.sym} 0 400 0 0 {name=N7 model=pmos_lvt nfin=2 m="\{units\}"}
T {2 fins: mirror of N1} 40 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=INB}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=STAGE1B}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VDD}
C {nmos_lvt.sym} 0 600 0 0 {name=N8 model=nmos_lvt nfin=2 m="\{units\}"}
T {2 fins: mirror of N2} 40 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=STAGE1B}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=INB}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=VSS}
C {pmos_lvt.sym} 400 400 0 0 {name=N9 model=pmos_lvt nfin=3 m="\{units\}"}
T {3 fins: mirror of N3} 440 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=STAGE1B}
C {lab_pin.sym} 420 430 0 0 {name=l35 lab=STAGE2B}
C {lab_pin.sym} 420 400 0 0 {name=l36 lab=VDD}
C {nmos_lvt.sym} 400 600 0 0 {name=N10 model=nmos_lvt nfin=6 m="\{units\}"}
T {6 fins: mirror of N4} 440 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=STAGE2B}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=STAGE1B}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=VSS}
C {pmos_lvt.sym} 800 400 0 0 {name=N11 model=pmos_lvt nfin=20 m="\{units\}"}
T {20 fins: mirror of N5} 840 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=STAGE2B}
C {lab_pin.sym} 820 430 0 0 {name=l43 lab=OUT}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=VDD}
C {nmos_lvt.sym} 800 600 0 0 {name=N12 model=nmos_lvt nfin=14 m="\{units\}"}
T {14 fins: mirror of N6} 840 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l45 lab=OUT_STACK}
C {lab_pin.sym} 780 600 0 0 {name=l46 lab=STAGE2B}
C {lab_pin.sym} 820 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l48 lab=VSS}
C {pmos_lvt.sym} 1200 -100 0 0 {name=N13 model=pmos_lvt nfin=1 m="\{units\}"}
T {1 fin: weak cross-couple aligns edges} 1240 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 lab=STAGE2}
C {lab_pin.sym} 1220 -70 0 0 {name=l51 lab=STAGE2B}
C {lab_pin.sym} 1220 -100 0 0 {name=l52 lab=VDD}
C {nmos_lvt.sym} 1200 100 0 0 {name=N14 model=nmos_lvt nfin=1 m="\{units\}"}
T {1 fin: weak against the 6-fin N4} 1240 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 70 0 0 {name=l53 lab=STAGE2B}
C {lab_pin.sym} 1180 100 0 0 {name=l54 lab=STAGE2}
C {lab_pin.sym} 1220 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l56 lab=VSS}
C {pmos_lvt.sym} 1200 400 0 0 {name=N15 model=pmos_lvt nfin=1 m="\{units\}"}
T {1 fin: other half of the cross-couple} 1240 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=STAGE2B}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=STAGE2}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=VDD}
C {nmos_lvt.sym} 1200 600 0 0 {name=N16 model=nmos_lvt nfin=1 m="\{units\}"}
T {1 fin: other half of the cross-couple} 1240 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=STAGE2}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=STAGE2B}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=VSS}
T {OUT is taken from the INB chain, so OUT follows IN after three inversions.} 0 800 0 0 0.2 0.2 {}
T {Each output falls only once the other has risen, through N21 and N22, so the pair gates cross near VDD and the common source stays up.} 0 840 0 0 0.2 0.2 {}
C {capa.sym} 1600 250 0 0 {name=C1 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 1600 220 0 0 {name=l65 lab=STAGE1}
C {lab_pin.sym} 1600 280 0 0 {name=l66 lab=VSS}
C {capa.sym} 1750 250 0 0 {name=C2 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 1750 220 0 0 {name=l67 lab=STAGE1B}
C {lab_pin.sym} 1750 280 0 0 {name=l68 lab=VSS}
C {capa.sym} 1900 250 0 0 {name=C3 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 1900 220 0 0 {name=l69 lab=STAGE2}
C {lab_pin.sym} 1900 280 0 0 {name=l70 lab=VSS}
C {capa.sym} 2050 250 0 0 {name=C4 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 2050 220 0 0 {name=l71 lab=STAGE2B}
C {lab_pin.sym} 2050 280 0 0 {name=l72 lab=VSS}
C {capa.sym} 2200 250 0 0 {name=C5 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 2200 220 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} 2200 280 0 0 {name=l74 lab=VSS}
C {capa.sym} 2350 250 0 0 {name=C6 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 2350 220 0 0 {name=l75 lab=OUTB}
C {lab_pin.sym} 2350 280 0 0 {name=l76 lab=VSS}
T {loads: idle input stages of half a unit each that load IN and INB and drive nothing, so that every tap line can carry the same load. An m of zero would leave their inner nodes floating, so every instance keeps at least one.} 0 900 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 1100 0 0 {name=N17 model=pmos_lvt nfin=1 m="\{loads\}"}
T {1 fin: half of N1} 40 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1070 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l78 lab=IN}
C {lab_pin.sym} 20 1130 0 0 {name=l79 lab=LOAD}
C {lab_pin.sym} 20 1100 0 0 {name=l80 lab=VDD}
C {nmos_lvt.sym} 0 1300 0 0 {name=N18 model=nmos_lvt nfin=1 m="\{loads\}"}
T {1 fin: half of N2} 40 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1270 0 0 {name=l81 lab=LOAD}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=IN}
C {lab_pin.sym} 20 1330 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l84 lab=VSS}
C {pmos_lvt.sym} 400 1100 0 0 {name=N19 model=pmos_lvt nfin=1 m="\{loads\}"}
T {1 fin: half of N7} 440 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1070 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 380 1100 0 0 {name=l86 lab=INB}
C {lab_pin.sym} 420 1130 0 0 {name=l87 lab=LOADB}
C {lab_pin.sym} 420 1100 0 0 {name=l88 lab=VDD}
C {nmos_lvt.sym} 400 1300 0 0 {name=N20 model=nmos_lvt nfin=1 m="\{loads\}"}
T {1 fin: half of N8} 440 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1270 0 0 {name=l89 lab=LOADB}
C {lab_pin.sym} 380 1300 0 0 {name=l90 lab=INB}
C {lab_pin.sym} 420 1330 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 420 1300 0 0 {name=l92 lab=VSS}
C {capa.sym} 2500 250 0 0 {name=C7 m="\{loads\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 2500 220 0 0 {name=l93 lab=LOAD}
C {lab_pin.sym} 2500 280 0 0 {name=l94 lab=VSS}
C {capa.sym} 2650 250 0 0 {name=C8 m="\{loads\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 2650 220 0 0 {name=l95 lab=LOADB}
C {lab_pin.sym} 2650 280 0 0 {name=l96 lab=VSS}
C {nmos_lvt.sym} 1600 -100 0 0 {name=N21 model=nmos_lvt nfin=10 m="\{units\}"}
T {10 fins: waits for OUT, and loads OUT little} 1640 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -130 0 0 {name=l97 lab=OUTB}
C {lab_pin.sym} 1580 -100 0 0 {name=l98 lab=OUT}
C {lab_pin.sym} 1620 -70 0 0 {name=l99 lab=OUTB_STACK}
C {lab_pin.sym} 1620 -100 0 0 {name=l100 lab=VSS}
C {nmos_lvt.sym} 1600 600 0 0 {name=N22 model=nmos_lvt nfin=10 m="\{units\}"}
T {10 fins: mirror of N21} 1640 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 0 {name=l101 lab=OUT}
C {lab_pin.sym} 1580 600 0 0 {name=l102 lab=OUTB}
C {lab_pin.sym} 1620 630 0 0 {name=l103 lab=OUT_STACK}
C {lab_pin.sym} 1620 600 0 0 {name=l104 lab=VSS}
