v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -60 -50 -50 -40 {}
L 4 -50 -40 -60 -30 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CLK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=D dir=in}
B 5 77.5 17.5 82.5 22.5 {name=ERR dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=WIN dir=in}
T {CLK} -45 -47 0 0 0.15 0.15 {}
T {D} -55 -7 0 0 0.15 0.15 {}
T {WIN} -55 33 0 0 0.15 0.15 {}
T {Q} 40 -27 0 0 0.15 0.15 {}
T {ERR} 25 13 0 0 0.15 0.15 {}
T {@symname} -65 -100 0 0 0.2 0.2 {}
T {@name} -65 85 0 0 0.2 0.2 {}
