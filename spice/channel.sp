* Board stripline channel

* Series impedance
* Stages R2 to R5 with L2 to L5 make the resistance grow about as sqrt(f) (skin effect).
.subckt channel_series a b share=1
R1 a s1 {2.184*share}
L1 s1 s2 {7.5n*share}
R2 s2 s3 {13.1*share}
L2 s2 s3 {13.9n*share}
R3 s3 s4 {6.637*share}
L3 s3 s4 {1.056n*share}
R4 s4 s5 {44.95*share}
L4 s4 s5 {1.101n*share}
R5 s5 b {91.18*share}
L5 s5 b {0.3455n*share}
.ends

* Shunt admittance
* Branches RD and CD have corners a decade apart from 20 MHz to 200 GHz, which holds the
* loss tangent at 0.022 within 6 % from 0.1 to 40 GHz.
.subckt channel_shunt a share=1
C1 a 0 {1.717p*share}
RD1 a d1 {10.56k/share}
CD1 d1 0 {0.6899p*share}
RD2 a d2 {1027/share}
CD2 d2 0 {0.7091p*share}
RD3 a d3 {103.3/share}
CD3 d3 0 {0.7057p*share}
RD4 a d4 {10.27/share}
CD4 d4 0 {0.7091p*share}
RD5 a d5 {1.056/share}
CD5 d5 0 {0.6899p*share}
.ends

* One of 48 sections
.subckt channel_section a b length=1
XC a channel_shunt share={length/48}
XS a b channel_series share={length/48}
.ends

* Half the ladder
.subckt channel_ladder a b length=1
XH1 a n1 channel_series share={length*0.5/48}
X1 n1 n2 channel_section length={length}
X2 n2 n3 channel_section length={length}
X3 n3 n4 channel_section length={length}
X4 n4 n5 channel_section length={length}
X5 n5 n6 channel_section length={length}
X6 n6 n7 channel_section length={length}
X7 n7 n8 channel_section length={length}
X8 n8 n9 channel_section length={length}
X9 n9 n10 channel_section length={length}
X10 n10 n11 channel_section length={length}
X11 n11 n12 channel_section length={length}
X12 n12 n13 channel_section length={length}
X13 n13 n14 channel_section length={length}
X14 n14 n15 channel_section length={length}
X15 n15 n16 channel_section length={length}
X16 n16 n17 channel_section length={length}
X17 n17 n18 channel_section length={length}
X18 n18 n19 channel_section length={length}
X19 n19 n20 channel_section length={length}
X20 n20 n21 channel_section length={length}
X21 n21 n22 channel_section length={length}
X22 n22 n23 channel_section length={length}
X23 n23 n24 channel_section length={length}
XC24 n24 channel_shunt share={length/48}
XH2 n24 b channel_series share={length*0.5/48}
.ends

* One line, 50 ohm to ground
* The ladder carries all of the loss but only 150 ps of the delay, to keep the section count
* low, and the lossless T line adds the remaining 1.05 ns. The T line sits between the two
* halves of the ladder because a ladder at one end leaves a lossless cavity between its own
* small mismatch and the 150 fF at the other end, which ripples the loss by 0.16 dB.
* length scales the whole line, loss and delay, and 1 is the 14 dB line of the lane.
.subckt channel_line a b length=1
XA a m1 channel_ladder length={length}
T1 m1 0 m2 0 z0=50 td={1.05n*length} rel=10
XB m2 b channel_ladder length={length}
.ends

* Differential pair
* The two lines are not coupled, so the odd and even mode impedances are both 50 ohm.
.subckt channel INP INN OUTP OUTN length=1
XP INP OUTP channel_line length={length}
XN INN OUTN channel_line length={length}
.ends
