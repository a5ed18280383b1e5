v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux2_latch, 2:1 mux for inputs that arrive retimed} -200 -560 0 0 0.4 0.4 {}
T {A is passed straight to the output while S is low, because the logic's flip-flops hold it for the whole low phase.} -200 -500 0 0 0.2 0.2 {}
T {B is held by a latch that is transparent while S is low, so it stays through the high phase while the next word arrives.} -200 -470 0 0 0.2 0.2 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -300 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=S}
C {opin.sym} -100 -400 0 0 {name=p4 lab=Y}
C {iopin.sym} -100 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -200 0 0 {name=p6 lab=VSS}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=4 m=1}
T {4 fins: SB opens the A slot} 40 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=SB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {pmos_lvt.sym} 400 0 0 0 {name=N2 model=pmos_lvt nfin=6 m=1}
T {6 fins: SB closes the latch} 440 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=S}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=SB}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {pmos_lvt.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=1 m=1}
T {1 fin: drives the latch input only} 840 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=B}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=bi}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {nmos_lvt.sym} 1200 0 0 0 {name=N4 model=nmos_lvt nfin=1 m=1}
T {1 fin: drives the latch input only} 1240 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=bi}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {pmos_lvt.sym} 1600 0 0 0 {name=N5 model=pmos_lvt nfin=3 m=1}
T {3 fins: lb drives the 6-fin mux inputs} 1640 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=bi}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=l1}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
C {pmos_lvt.sym} 2000 0 0 0 {name=N6 model=pmos_lvt nfin=3 m=1}
T {3 fins: lb drives the 6-fin mux inputs} 2040 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=l1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=S}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=lb}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
C {nmos_lvt.sym} 2400 0 0 0 {name=N7 model=nmos_lvt nfin=2 m=1}
T {2 fins: lb drives the 6-fin mux inputs} 2440 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=lb}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=SB}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=l2}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VSS}
C {nmos_lvt.sym} 2800 0 0 0 {name=N8 model=nmos_lvt nfin=2 m=1}
T {2 fins: lb drives the 6-fin mux inputs} 2840 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=l2}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=bi}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VSS}
C {nmos_lvt.sym} 3200 0 0 0 {name=N9 model=nmos_lvt nfin=1 m=1}
T {1 fin: feedback inverter only} 3240 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -30 0 0 {name=l33 lab=lq}
C {lab_pin.sym} 3180 0 0 0 {name=l34 lab=lb}
C {lab_pin.sym} 3220 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 3220 0 0 0 {name=l36 lab=VSS}
C {pmos_lvt.sym} 3600 0 0 0 {name=N10 model=pmos_lvt nfin=1 m=1}
T {1 fin: feedback inverter only} 3640 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 -30 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l38 lab=lb}
C {lab_pin.sym} 3620 30 0 0 {name=l39 lab=lq}
C {lab_pin.sym} 3620 0 0 0 {name=l40 lab=VDD}
C {pmos_lvt.sym} 0 300 0 0 {name=N11 model=pmos_lvt nfin=1 m=1}
T {1 fin: keeper, off while open} 40 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=lq}
C {lab_pin.sym} 20 330 0 0 {name=l43 lab=l3}
C {lab_pin.sym} 20 300 0 0 {name=l44 lab=VDD}
C {pmos_lvt.sym} 400 300 0 0 {name=N12 model=pmos_lvt nfin=1 m=1}
T {1 fin: keeper, off while open} 440 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 0 {name=l45 lab=l3}
C {lab_pin.sym} 380 300 0 0 {name=l46 lab=SB}
C {lab_pin.sym} 420 330 0 0 {name=l47 lab=lb}
C {lab_pin.sym} 420 300 0 0 {name=l48 lab=VDD}
C {nmos_lvt.sym} 800 300 0 0 {name=N13 model=nmos_lvt nfin=1 m=1}
T {1 fin: keeper, off while open} 840 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 270 0 0 {name=l49 lab=lb}
C {lab_pin.sym} 780 300 0 0 {name=l50 lab=S}
C {lab_pin.sym} 820 330 0 0 {name=l51 lab=l4}
C {lab_pin.sym} 820 300 0 0 {name=l52 lab=VSS}
C {nmos_lvt.sym} 1200 300 0 0 {name=N14 model=nmos_lvt nfin=1 m=1}
T {1 fin: keeper, off while open} 1240 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 270 0 0 {name=l53 lab=l4}
C {lab_pin.sym} 1180 300 0 0 {name=l54 lab=lq}
C {lab_pin.sym} 1220 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l56 lab=VSS}
C {pmos_lvt.sym} 1600 300 0 0 {name=N15 model=pmos_lvt nfin=6 m=1}
T {6 fins: stacked pull-up of ym} 1640 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 270 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l58 lab=A}
C {lab_pin.sym} 1620 330 0 0 {name=l59 lab=m1}
C {lab_pin.sym} 1620 300 0 0 {name=l60 lab=VDD}
C {pmos_lvt.sym} 2000 300 0 0 {name=N16 model=pmos_lvt nfin=6 m=1}
T {6 fins: stacked pull-up of ym} 2040 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 270 0 0 {name=l61 lab=m1}
C {lab_pin.sym} 1980 300 0 0 {name=l62 lab=S}
C {lab_pin.sym} 2020 330 0 0 {name=l63 lab=ym}
C {lab_pin.sym} 2020 300 0 0 {name=l64 lab=VDD}
C {nmos_lvt.sym} 2400 300 0 0 {name=N17 model=nmos_lvt nfin=6 m=1}
T {6 fins: stacked pull-down of ym} 2440 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 270 0 0 {name=l65 lab=ym}
C {lab_pin.sym} 2380 300 0 0 {name=l66 lab=SB}
C {lab_pin.sym} 2420 330 0 0 {name=l67 lab=m2}
C {lab_pin.sym} 2420 300 0 0 {name=l68 lab=VSS}
C {nmos_lvt.sym} 2800 300 0 0 {name=N18 model=nmos_lvt nfin=6 m=1}
T {6 fins: stacked pull-down of ym} 2840 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 270 0 0 {name=l69 lab=m2}
C {lab_pin.sym} 2780 300 0 0 {name=l70 lab=A}
C {lab_pin.sym} 2820 330 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2820 300 0 0 {name=l72 lab=VSS}
C {pmos_lvt.sym} 3200 300 0 0 {name=N19 model=pmos_lvt nfin=6 m=1}
T {6 fins: same drive as the A side} 3240 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 270 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 3180 300 0 0 {name=l74 lab=lb}
C {lab_pin.sym} 3220 330 0 0 {name=l75 lab=m3}
C {lab_pin.sym} 3220 300 0 0 {name=l76 lab=VDD}
C {pmos_lvt.sym} 3600 300 0 0 {name=N20 model=pmos_lvt nfin=6 m=1}
T {6 fins: same drive as the A side} 3640 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 270 0 0 {name=l77 lab=m3}
C {lab_pin.sym} 3580 300 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 3620 330 0 0 {name=l79 lab=ym}
C {lab_pin.sym} 3620 300 0 0 {name=l80 lab=VDD}
C {nmos_lvt.sym} 0 600 0 0 {name=N21 model=nmos_lvt nfin=6 m=1}
T {6 fins: same drive as the A side} 40 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l81 lab=ym}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=S}
C {lab_pin.sym} 20 630 0 0 {name=l83 lab=m4}
C {lab_pin.sym} 20 600 0 0 {name=l84 lab=VSS}
C {nmos_lvt.sym} 400 600 0 0 {name=N22 model=nmos_lvt nfin=6 m=1}
T {6 fins: same drive as the A side} 440 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l85 lab=m4}
C {lab_pin.sym} 380 600 0 0 {name=l86 lab=lb}
C {lab_pin.sym} 420 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l88 lab=VSS}
C {nmos_lvt.sym} 800 600 0 0 {name=N23 model=nmos_lvt nfin=8 m=1}
T {8 fins: next rank's input plus its wire} 840 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l89 lab=Y}
C {lab_pin.sym} 780 600 0 0 {name=l90 lab=ym}
C {lab_pin.sym} 820 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l92 lab=VSS}
C {pmos_lvt.sym} 1200 600 0 0 {name=N24 model=pmos_lvt nfin=12 m=1}
T {12 fins: evens the rise and fall} 1240 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l94 lab=ym}
C {lab_pin.sym} 1220 630 0 0 {name=l95 lab=Y}
C {lab_pin.sym} 1220 600 0 0 {name=l96 lab=VDD}
T {wire load on every driven net} 0 1000 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=C1 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 1070 0 0 {name=l97 lab=SB}
C {lab_pin.sym} 0 1130 0 0 {name=l98 lab=VSS}
C {capa.sym} 200 1100 0 0 {name=C2 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 200 1070 0 0 {name=l99 lab=bi}
C {lab_pin.sym} 200 1130 0 0 {name=l100 lab=VSS}
C {capa.sym} 400 1100 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 400 1070 0 0 {name=l101 lab=l1}
C {lab_pin.sym} 400 1130 0 0 {name=l102 lab=VSS}
C {capa.sym} 600 1100 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 600 1070 0 0 {name=l103 lab=lb}
C {lab_pin.sym} 600 1130 0 0 {name=l104 lab=VSS}
C {capa.sym} 800 1100 0 0 {name=C5 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 800 1070 0 0 {name=l105 lab=l2}
C {lab_pin.sym} 800 1130 0 0 {name=l106 lab=VSS}
C {capa.sym} 1000 1100 0 0 {name=C6 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1000 1070 0 0 {name=l107 lab=lq}
C {lab_pin.sym} 1000 1130 0 0 {name=l108 lab=VSS}
C {capa.sym} 1200 1100 0 0 {name=C7 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1200 1070 0 0 {name=l109 lab=l3}
C {lab_pin.sym} 1200 1130 0 0 {name=l110 lab=VSS}
C {capa.sym} 1400 1100 0 0 {name=C8 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1400 1070 0 0 {name=l111 lab=l4}
C {lab_pin.sym} 1400 1130 0 0 {name=l112 lab=VSS}
C {capa.sym} 1600 1100 0 0 {name=C9 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1600 1070 0 0 {name=l113 lab=m1}
C {lab_pin.sym} 1600 1130 0 0 {name=l114 lab=VSS}
C {capa.sym} 1800 1100 0 0 {name=C10 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1800 1070 0 0 {name=l115 lab=ym}
C {lab_pin.sym} 1800 1130 0 0 {name=l116 lab=VSS}
C {capa.sym} 2000 1100 0 0 {name=C11 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2000 1070 0 0 {name=l117 lab=m2}
C {lab_pin.sym} 2000 1130 0 0 {name=l118 lab=VSS}
C {capa.sym} 2200 1100 0 0 {name=C12 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2200 1070 0 0 {name=l119 lab=m3}
C {lab_pin.sym} 2200 1130 0 0 {name=l120 lab=VSS}
C {capa.sym} 2400 1100 0 0 {name=C13 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2400 1070 0 0 {name=l121 lab=m4}
C {lab_pin.sym} 2400 1130 0 0 {name=l122 lab=VSS}
C {capa.sym} 2600 1100 0 0 {name=C14 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2600 1070 0 0 {name=l123 lab=Y}
C {lab_pin.sym} 2600 1130 0 0 {name=l124 lab=VSS}
