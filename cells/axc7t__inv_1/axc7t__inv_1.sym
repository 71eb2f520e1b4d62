v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 -40 20 {}
L 4 -40 -20 10 0 {}
L 4 -40 20 10 0 {}
L 4 -60 0 -40 0 {}
L 4 20 0 60 0 {}
L 4 -20 -40 -20 -10 {}
L 4 -20 10 -20 40 {}
A 4 15 0 5 180 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 -22.5 37.5 -17.5 42.5 {name=VGND dir=inout}
B 5 2.5 37.5 7.5 42.5 {name=VNB dir=inout}
B 5 2.5 -42.5 7.5 -37.5 {name=VPB dir=inout}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VPWR dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
L 4 5 -40 5 -10 {}
L 4 5 10 5 40 {}
T {@symname} -45 -60 0 0 0.2 0.2 {}
T {@name} -45 45 0 0 0.2 0.2 {}
