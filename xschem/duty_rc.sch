v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duty_rc replica average} -300 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -320 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=INB}
C {opin.sym} -300 -240 0 0 {name=p3 lab=OUT}
C {opin.sym} -300 -200 0 0 {name=p4 lab=OUTB}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=VSS}
C {res.sym} 0 0 0 0 {name=R1 m=1 value="\{10k*rscale\}"}
T {10k: first section, 1.2 ns} 40 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=MID}
C {capa.sym} 420 0 0 0 {name=C1 m=1 value="\{120f*cscale\}"}
T {120 fF: first section, 1.2 ns} 460 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=MID}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=VSS}
C {res.sym} 840 0 0 0 {name=R2 m=1 value="\{10k*rscale\}"}
T {10k: second section, 1.2 ns} 880 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 840 30 0 0 {name=l6 lab=OUT}
C {capa.sym} 1260 0 0 0 {name=C2 m=1 value="\{120f*cscale\}"}
T {120 fF: ripple under 0.2 mV and kickback held} 1300 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 1260 30 0 0 {name=l8 lab=VSS}
C {res.sym} 1680 0 0 0 {name=R3 m=1 value="\{10k*rscale\}"}
T {10k: first section, 1.2 ns} 1720 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 -30 0 0 {name=l9 lab=INB}
C {lab_pin.sym} 1680 30 0 0 {name=l10 lab=MIDB}
C {capa.sym} 2100 0 0 0 {name=C3 m=1 value="\{120f*cscale\}"}
T {120 fF: first section, 1.2 ns} 2140 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 lab=MIDB}
C {lab_pin.sym} 2100 30 0 0 {name=l12 lab=VSS}
C {res.sym} 2520 0 0 0 {name=R4 m=1 value="\{10k*rscale\}"}
T {10k: second section, 1.2 ns} 2560 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 -30 0 0 {name=l13 lab=MIDB}
C {lab_pin.sym} 2520 30 0 0 {name=l14 lab=OUTB}
C {capa.sym} 2940 0 0 0 {name=C4 m=1 value="\{120f*cscale\}"}
T {120 fF: ripple under 0.2 mV and kickback held} 2980 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 2940 -30 0 0 {name=l15 lab=OUTB}
C {lab_pin.sym} 2940 30 0 0 {name=l16 lab=VSS}
C {capa.sym} 0 260 0 0 {name=C5 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=VSS}
C {capa.sym} 420 260 0 0 {name=C6 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=MIDB}
C {lab_pin.sym} 420 290 0 0 {name=l20 lab=VSS}
C {capa.sym} 840 260 0 0 {name=C7 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 840 230 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 840 290 0 0 {name=l22 lab=VSS}
C {capa.sym} 1260 260 0 0 {name=C8 m=1 value="\{cwire*wscale\}"}
C {lab_pin.sym} 1260 230 0 0 {name=l23 lab=OUTB}
C {lab_pin.sym} 1260 290 0 0 {name=l24 lab=VSS}
