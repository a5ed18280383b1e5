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
T {The unit is switched at its source, so its gate stays on VB with its capacitor charged while it is off, and a code write draws no charge from VB. VDD is kept as a port so that the DAC's instances do not change.} 0 300 0 0 0.2 0.2 {}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=8 m="\{5*units\}"}
T {8 fins x5: five bias diodes, 0.25 mA} 40 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SOURCE}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {nmos_lvt.sym} 0 200 0 0 {name=N2 model=nmos_lvt nfin=8 m="\{10*units\}"}
T {8 fins x10: code switch, drops 24 mV at 0.25 mA at ss} 40 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=SOURCE}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=CODE}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {res.sym} 400 -200 0 0 {name=R1 m="\{units\}" value="\{2k*rscale\}"}
T {2 kohm: ties the gate to VB within about a UI (48 ps with its 24 fF), so the kick of a switch closing is shared by the whole VB line; 5 kohm left 93.6 % of the swing at ss} 440 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -230 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 400 -170 0 0 {name=l10 lab=GATE}
C {capa.sym} 1200 0 0 0 {name=C1 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=GATE}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=VSS}
C {capa.sym} 1350 0 0 0 {name=C2 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 1350 -30 0 0 {name=l13 lab=SOURCE}
C {lab_pin.sym} 1350 30 0 0 {name=l14 lab=VSS}
C {capa.sym} 1500 0 0 0 {name=C3 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1500 30 0 0 {name=l16 lab=VSS}
C {capa.sym} 1650 0 0 0 {name=C4 m="\{units\}" value="\{24f*cscale\}"}
T {24 fF: holds the gate ripple, averaged over a UI, near 1 % of the tail current} 1690 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1650 -30 0 0 {name=l17 lab=GATE}
C {lab_pin.sym} 1650 30 0 0 {name=l18 lab=VSS}
