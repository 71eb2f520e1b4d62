v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {axc7t__fill_1: rails and nwell only, for gaps 1 site(s) wide} -160 -120 0 0 0.3 0.3 {}
C {iopin.sym} -100 60 0 1 {name=p1 lab=VGND}
C {iopin.sym} -100 20 0 1 {name=p2 lab=VNB}
C {iopin.sym} -100 -20 0 1 {name=p3 lab=VPB}
C {iopin.sym} -100 -60 0 1 {name=p4 lab=VPWR}
