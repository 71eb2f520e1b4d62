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
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
B 5 57.5 -2.5 62.5 2.5 {name=G dir=out}
B 5 -62.5 -22.5 -57.5 -17.5 {name=GNH dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=GNL dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=PNH dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VGND dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VNB dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VPB dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPWR dir=inout}
T {GNH} -35 -27 0 0 0.15 0.15 {}
T {PNH} -35 -7 0 0 0.15 0.15 {}
T {GNL} -35 13 0 0 0.15 0.15 {}
T {G} 25 -7 0 0 0.15 0.15 {}
T {@symname} -45 -80 0 0 0.2 0.2 {}
T {@name} -45 65 0 0 0.2 0.2 {}
