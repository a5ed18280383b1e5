v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=TXP}
C {iopin.sym} 0 -150 0 0 {name=p2 lab=TXN}
C {iopin.sym} 0 -100 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -50 0 0 {name=p4 lab=VSS}
C {res.sym} 200 0 0 0 {name=R1 value="\{50*rscale\}" m=1}
T {50 ohm: matches the line} 240 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=TXP}
C {capa.sym} 200 200 0 0 {name=C1 m=1 value="\{150f*cscale\}"}
T {150 fF: pad and ESD} 240 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 170 0 0 {name=l3 lab=TXP}
C {lab_pin.sym} 200 230 0 0 {name=l4 lab=VSS}
C {res.sym} 500 0 0 0 {name=R2 value="\{50*rscale\}" m=1}
T {50 ohm: matches the line} 540 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=TXN}
C {capa.sym} 500 200 0 0 {name=C2 m=1 value="\{150f*cscale\}"}
T {150 fF: pad and ESD} 540 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 170 0 0 {name=l7 lab=TXN}
C {lab_pin.sym} 500 230 0 0 {name=l8 lab=VSS}
