v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=CLK}
C {opin.sym} -200 -480 0 0 {name=p2 lab=Q}
C {iopin.sym} -200 -520 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -560 0 0 {name=p4 lab=VSS}
C {pmos_lvt.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=3 m=1}
T {3 fins: stacked pull-up of stage 1} 40 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=S1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {pmos_lvt.sym} 420 0 0 0 {name=N2 model=pmos_lvt nfin=3 m=1}
T {3 fins: stacked pull-up of stage 1} 460 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=S1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=A}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
C {nmos_lvt.sym} 840 0 0 0 {name=N3 model=nmos_lvt nfin=2 m=1}
T {2 fins: discharges A while CLK is low} 880 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=A}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
C {pmos_lvt.sym} 1260 0 0 0 {name=N4 model=pmos_lvt nfin=3 m=1}
T {3 fins: precharges B in half a period} 1300 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=B}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VDD}
C {nmos_lvt.sym} 1680 0 0 0 {name=N5 model=nmos_lvt nfin=3 m=1}
T {3 fins: stacked, evaluates B on CLK high} 1720 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=B}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=A}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=S2}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
C {nmos_lvt.sym} 2100 0 0 0 {name=N6 model=nmos_lvt nfin=3 m=1}
T {3 fins: stacked, evaluates B on CLK high} 2140 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=S2}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
C {pmos_lvt.sym} 0 220 0 0 {name=N7 model=pmos_lvt nfin=3 m=1}
T {3 fins: a larger third stage stops the lane operating point at ss} 40 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=B}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=D}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=VDD}
C {nmos_lvt.sym} 420 220 0 0 {name=N8 model=nmos_lvt nfin=3 m=1}
T {3 fins: stacked pull-down of stage 3} 460 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 190 0 0 {name=l29 lab=D}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 440 250 0 0 {name=l31 lab=S3}
C {lab_pin.sym} 440 220 0 0 {name=l32 lab=VSS}
C {nmos_lvt.sym} 840 220 0 0 {name=N9 model=nmos_lvt nfin=3 m=1}
T {3 fins: stacked pull-down of stage 3} 880 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 190 0 0 {name=l33 lab=S3}
C {lab_pin.sym} 820 220 0 0 {name=l34 lab=B}
C {lab_pin.sym} 860 250 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 860 220 0 0 {name=l36 lab=VSS}
C {pmos_lvt.sym} 1260 220 0 0 {name=N10 model=pmos_lvt nfin=5 m=1}
T {5 fins: QB rise sets the C2 fall and the A slot} 1300 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 190 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1240 220 0 0 {name=l38 lab=D}
C {lab_pin.sym} 1280 250 0 0 {name=l39 lab=QB}
C {lab_pin.sym} 1280 220 0 0 {name=l40 lab=VDD}
C {nmos_lvt.sym} 1680 220 0 0 {name=N11 model=nmos_lvt nfin=7 m=1}
T {7 fins: fast QB fall for the later C2 rise} 1720 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 190 0 0 {name=l41 lab=QB}
C {lab_pin.sym} 1660 220 0 0 {name=l42 lab=D}
C {lab_pin.sym} 1700 250 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1700 220 0 0 {name=l44 lab=VSS}
C {pmos_lvt.sym} 2100 220 0 0 {name=N12 model=pmos_lvt nfin=22 m=1}
T {22 fins: C2 drives rank 3 and stage 2} 2140 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 190 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 2120 250 0 0 {name=l47 lab=Q}
C {lab_pin.sym} 2120 220 0 0 {name=l48 lab=VDD}
C {nmos_lvt.sym} 0 440 0 0 {name=N13 model=nmos_lvt nfin=14 m=1}
T {14 fins: fall matched to the rise} 40 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=Q}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=VSS}
C {capa.sym} 420 440 0 0 {name=C1 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 410 0 0 {name=l53 lab=S1}
C {lab_pin.sym} 420 470 0 0 {name=l54 lab=VSS}
C {capa.sym} 840 440 0 0 {name=C2 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 410 0 0 {name=l55 lab=A}
C {lab_pin.sym} 840 470 0 0 {name=l56 lab=VSS}
C {capa.sym} 1260 440 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 410 0 0 {name=l57 lab=B}
C {lab_pin.sym} 1260 470 0 0 {name=l58 lab=VSS}
C {capa.sym} 1680 440 0 0 {name=C4 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1680 410 0 0 {name=l59 lab=S2}
C {lab_pin.sym} 1680 470 0 0 {name=l60 lab=VSS}
C {capa.sym} 2100 440 0 0 {name=C5 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 2100 410 0 0 {name=l61 lab=D}
C {lab_pin.sym} 2100 470 0 0 {name=l62 lab=VSS}
C {capa.sym} 0 660 0 0 {name=C6 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 630 0 0 {name=l63 lab=S3}
C {lab_pin.sym} 0 690 0 0 {name=l64 lab=VSS}
C {capa.sym} 420 660 0 0 {name=C7 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 630 0 0 {name=l65 lab=QB}
C {lab_pin.sym} 420 690 0 0 {name=l66 lab=VSS}
C {capa.sym} 840 660 0 0 {name=C8 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 630 0 0 {name=l67 lab=Q}
C {lab_pin.sym} 840 690 0 0 {name=l68 lab=VSS}
