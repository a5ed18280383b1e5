v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CODE}
C {ipin.sym} -400 -250 0 0 {name=p2 lab=VB}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -400 -150 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=VSS}
T {units: parallel copies of the cell, set as each device's m because OSDI devices ignore an instance m on a subcircuit} 0 -400 0 0 0.2 0.2 {}
T {The gate is switched instead of the drain, which saves a series switch of headroom.} 0 300 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=8 m="\{5*units\}"}
T {8 fins x5: five bias diodes, 0.25 mA} 40 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {nmos_lvt.sym} 400 -200 0 0 {name=N2 model=nmos_lvt nfin=2 m="\{units\}"}
T {2 fins: static, passes VB} 440 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=VB}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=CODE}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=GATE}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VSS}
C {nmos_lvt.sym} 400 200 0 0 {name=N3 model=nmos_lvt nfin=2 m="\{units\}"}
T {2 fins: holds the tail off} 440 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=CODEB}
C {lab_pin.sym} 420 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=VSS}
C {pmos_lvt.sym} 800 -200 0 0 {name=N4 model=pmos_lvt nfin=1 m="\{units\}"}
T {1 fin: static code inverter} 840 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=CODE}
C {lab_pin.sym} 820 -170 0 0 {name=l15 lab=CODEB}
C {lab_pin.sym} 820 -200 0 0 {name=l16 lab=VDD}
C {nmos_lvt.sym} 800 200 0 0 {name=N5 model=nmos_lvt nfin=1 m="\{units\}"}
T {1 fin: static code inverter} 840 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=CODEB}
C {lab_pin.sym} 780 200 0 0 {name=l18 lab=CODE}
C {lab_pin.sym} 820 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=VSS}
C {capa.sym} 1200 0 0 0 {name=C1 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=GATE}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=VSS}
C {capa.sym} 1350 0 0 0 {name=C2 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 1350 -30 0 0 {name=l23 lab=CODEB}
C {lab_pin.sym} 1350 30 0 0 {name=l24 lab=VSS}
C {capa.sym} 1500 0 0 0 {name=C3 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 1500 -30 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 1500 30 0 0 {name=l26 lab=VSS}
C {capa.sym} 1650 0 0 0 {name=C4 m="\{units\}" value="\{24f*cscale\}"}
T {24 fF: holds the gate ripple, averaged over a UI, near 1 % of the tail current} 1690 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1650 -30 0 0 {name=l27 lab=GATE}
C {lab_pin.sym} 1650 30 0 0 {name=l28 lab=VSS}
