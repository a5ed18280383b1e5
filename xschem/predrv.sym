v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @units=1 @loads=1 @symname"
template="name=x1"}
G {}
V {}
S {}
E {}
T {The format puts units=1 and loads=1 on the .subckt line as the defaults. Parents are SPICE and pass units and loads.} -200 -120 0 0 0.15 0.15 {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -80 {}
T {predrv} -40 -100 0 0 0.2 0.2 {}
B 5 -62.5 -62.5 -57.5 -58.5 {name=IN dir=in}
B 5 -62.5 -42.5 -57.5 -38.5 {name=INB dir=in}
B 5 -62.5 -22.5 -57.5 -18.5 {name=OUT dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=OUTB dir=out}
B 5 -62.5 18.5 -57.5 22.5 {name=VDD dir=inout}
B 5 -62.5 38.5 -57.5 42.5 {name=VSS dir=inout}
