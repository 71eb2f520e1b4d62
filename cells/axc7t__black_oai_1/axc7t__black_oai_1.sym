v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
B 5 57.5 -22.5 62.5 -17.5 {name=G dir=out}
B 5 -62.5 -32.5 -57.5 -27.5 {name=GNH dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=GNL dir=in}
B 5 57.5 17.5 62.5 22.5 {name=P dir=out}
B 5 -62.5 -12.5 -57.5 -7.5 {name=PNH dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=PNL dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VGND dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VNB dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VPB dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPWR dir=inout}
T {GNH} -35 -37 0 0 0.15 0.15 {}
T {PNH} -35 -17 0 0 0.15 0.15 {}
T {GNL} -35 3 0 0 0.15 0.15 {}
T {PNL} -35 23 0 0 0.15 0.15 {}
T {G} 25 -27 0 0 0.15 0.15 {}
T {P} 25 13 0 0 0.15 0.15 {}
T {@symname} -45 -80 0 0 0.2 0.2 {}
T {@name} -45 65 0 0 0.2 0.2 {}
