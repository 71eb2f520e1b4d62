v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {axc7t__inv_1: Y = !A} -160 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -20 -80 -20 80 {lab=A}
N 20 -50 20 50 {lab=Y}
N -80 0 -20 0 {lab=A}
