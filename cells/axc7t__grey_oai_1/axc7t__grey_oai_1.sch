v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {axc7t__grey_oai_1: G = !(GNH & (PNH | GNL))} -200 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MP1 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=MP3 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=GNH}
C {lab_pin.sym} 120 -330 0 1 {name=l2 lab=VPWR}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=G}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VPB}
C {lab_pin.sym} 380 -300 0 0 {name=l5 lab=PNH}
C {lab_pin.sym} 420 -330 0 1 {name=l6 lab=VPWR}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=m}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=VPB}
C {lab_pin.sym} 380 -180 0 0 {name=l9 lab=GNL}
C {lab_pin.sym} 420 -210 0 1 {name=l10 lab=m}
C {lab_pin.sym} 420 -150 0 1 {name=l11 lab=G}
C {lab_pin.sym} 420 -180 0 1 {name=l12 lab=VPB}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=GNH}
C {lab_pin.sym} 320 70 0 1 {name=l14 lab=G}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VNB}
C {lab_pin.sym} 180 220 0 0 {name=l17 lab=PNH}
C {lab_pin.sym} 220 190 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 220 250 0 1 {name=l19 lab=VGND}
C {lab_pin.sym} 220 220 0 1 {name=l20 lab=VNB}
C {lab_pin.sym} 380 220 0 0 {name=l21 lab=GNL}
C {lab_pin.sym} 420 190 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 420 250 0 1 {name=l23 lab=VGND}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=VNB}
C {opin.sym} 600 0 0 0 {name=p1 lab=G}
C {ipin.sym} -200 -100 0 0 {name=p2 lab=GNH}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=GNL}
C {ipin.sym} -200 -20 0 0 {name=p4 lab=PNH}
C {iopin.sym} -200 300 0 1 {name=p5 lab=VGND}
C {iopin.sym} -200 260 0 1 {name=p6 lab=VNB}
C {iopin.sym} -200 -260 0 1 {name=p7 lab=VPB}
C {iopin.sym} -200 -300 0 1 {name=p8 lab=VPWR}
