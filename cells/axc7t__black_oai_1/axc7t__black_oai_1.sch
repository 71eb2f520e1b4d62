v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {axc7t__black_oai_1: G = !(GNH & (PNH | GNL)) by an OAI21, P = !(PNH | PNL) by a NOR2} -300 -520 0 0 0.4 0.4 {}
T {OAI21} 100 -440 0 0 0.3 0.3 {}
T {NOR2} 600 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MP1 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP2 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=MP3 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=GNH}
C {lab_pin.sym} 120 -330 0 1 {name=l2 lab=VPWR}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=G}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VPB}
C {lab_pin.sym} 280 -300 0 0 {name=l5 lab=PNH}
C {lab_pin.sym} 320 -330 0 1 {name=l6 lab=VPWR}
C {lab_pin.sym} 320 -270 0 1 {name=l7 lab=m}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=VPB}
C {lab_pin.sym} 280 -180 0 0 {name=l9 lab=GNL}
C {lab_pin.sym} 320 -210 0 1 {name=l10 lab=m}
C {lab_pin.sym} 320 -150 0 1 {name=l11 lab=G}
C {lab_pin.sym} 320 -180 0 1 {name=l12 lab=VPB}
C {lab_pin.sym} 180 80 0 0 {name=l13 lab=GNH}
C {lab_pin.sym} 220 50 0 1 {name=l14 lab=G}
C {lab_pin.sym} 220 110 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 220 80 0 1 {name=l16 lab=VNB}
C {lab_pin.sym} 80 220 0 0 {name=l17 lab=PNH}
C {lab_pin.sym} 120 190 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=VGND}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=VNB}
C {lab_pin.sym} 280 220 0 0 {name=l21 lab=GNL}
C {lab_pin.sym} 320 190 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 320 250 0 1 {name=l23 lab=VGND}
C {lab_pin.sym} 320 220 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP4 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=MP5 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l25 lab=PNH}
C {lab_pin.sym} 620 -330 0 1 {name=l26 lab=VPWR}
C {lab_pin.sym} 620 -270 0 1 {name=l27 lab=k}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=VPB}
C {lab_pin.sym} 580 -180 0 0 {name=l29 lab=PNL}
C {lab_pin.sym} 620 -210 0 1 {name=l30 lab=k}
C {lab_pin.sym} 620 -150 0 1 {name=l31 lab=P}
C {lab_pin.sym} 620 -180 0 1 {name=l32 lab=VPB}
C {lab_pin.sym} 480 220 0 0 {name=l33 lab=PNH}
C {lab_pin.sym} 520 190 0 1 {name=l34 lab=P}
C {lab_pin.sym} 520 250 0 1 {name=l35 lab=VGND}
C {lab_pin.sym} 520 220 0 1 {name=l36 lab=VNB}
C {lab_pin.sym} 680 220 0 0 {name=l37 lab=PNL}
C {lab_pin.sym} 720 190 0 1 {name=l38 lab=P}
C {lab_pin.sym} 720 250 0 1 {name=l39 lab=VGND}
C {lab_pin.sym} 720 220 0 1 {name=l40 lab=VNB}
C {opin.sym} 900 -100 0 0 {name=p1 lab=G}
C {ipin.sym} -300 -100 0 0 {name=p2 lab=GNH}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=GNL}
C {opin.sym} 900 -60 0 0 {name=p4 lab=P}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=PNH}
C {ipin.sym} -300 20 0 0 {name=p6 lab=PNL}
C {iopin.sym} -300 300 0 1 {name=p7 lab=VGND}
C {iopin.sym} -300 260 0 1 {name=p8 lab=VNB}
C {iopin.sym} -300 -260 0 1 {name=p9 lab=VPB}
C {iopin.sym} -300 -300 0 1 {name=p10 lab=VPWR}
