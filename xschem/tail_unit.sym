v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @units=1 @symname"
template="name=x1"}
G {}
V {}
S {}
E {}
T {The format puts units=1 on the .subckt line as the default unit count. Parents are SPICE and pass units.} -200 -120 0 0 0.15 0.15 {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -80 {}
T {tail_unit} -40 -100 0 0 0.2 0.2 {}
B 5 -62.5 -62.5 -57.5 -58.5 {name=CODE dir=in}
B 5 -62.5 -42.5 -57.5 -38.5 {name=VB dir=in}
B 5 -62.5 -22.5 -57.5 -18.5 {name=TAIL dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
B 5 -62.5 18.5 -57.5 22.5 {name=VSS dir=inout}
