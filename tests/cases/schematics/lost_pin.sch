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
N 20 0 100 0 {lab=Y}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=VPWR}
C {lab_pin.sym} 20 -80 0 1 {name=l2 lab=VPB}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=VGND}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=VNB}
C {ipin.sym} -80 0 0 0 {name=p1 lab=A}
C {iopin.sym} -120 150 0 1 {name=p2 lab=VGND}
C {iopin.sym} -120 -120 0 1 {name=p4 lab=VPB}
C {iopin.sym} -120 -150 0 1 {name=p5 lab=VPWR}
C {opin.sym} 100 0 0 0 {name=p6 lab=Y}
