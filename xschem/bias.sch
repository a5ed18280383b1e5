v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 -250 0 0 {name=p2 lab=VB}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p4 lab=VSS}
C {nmos_lvt.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=8 m=1}
T {8 fins: a fifth of a tail unit} 40 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SOURCE}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {nmos_lvt.sym} 0 200 0 0 {name=N2 model=nmos_lvt nfin=8 m=2}
T {8 fins x2: a fifth of a tail unit's code switch, always on, so the mirror sees the same drop} 40 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=SOURCE}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {res.sym} 400 0 0 0 {name=R1 value="\{5k*rscale\}" m=1}
T {5 kohm: isolates IREF from the kicks of the tail gates} 440 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=VB}
C {capa.sym} 700 0 0 0 {name=C1 m=1 value="\{200f*cscale\}"}
T {200 fF: 1 ns filter on VB} 740 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 -30 0 0 {name=l11 lab=VB}
C {lab_pin.sym} 700 30 0 0 {name=l12 lab=VSS}
C {capa.sym} 1000 0 0 0 {name=C2 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=VB}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=VSS}
C {capa.sym} 1200 0 0 0 {name=C3 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=SOURCE}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=VSS}
