v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -250 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -150 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=96 m="\{units\}"}
T {units: parallel copies of the cell, set as each device's m because OSDI devices ignore an instance m on a subcircuit} 0 -400 0 0 0.2 0.2 {}
T {96 fins: 1 mA at 0.42 V Vgs at ss, and half the drain junction on the pad} 40 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {nmos_lvt.sym} 400 0 0 0 {name=N2 model=nmos_lvt nfin=96 m="\{units\}"}
T {96 fins: matches N1} 440 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {capa.sym} 800 0 0 0 {name=C1 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=VSS}
C {capa.sym} 950 0 0 0 {name=C2 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 950 -30 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 950 30 0 0 {name=l12 lab=VSS}
C {capa.sym} 1100 0 0 0 {name=C3 m="\{units\}" value="\{cwire*wscale\}"}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 1100 30 0 0 {name=l14 lab=VSS}
