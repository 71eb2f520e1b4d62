v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {axc7t__pg_1: GN = !(A & B) by a NAND2, PN = !(A ^ B) = !((A | B) & inner) by an OAI21 on a NAND2 of its own} -300 -520 0 0 0.4 0.4 {}
T {NAND2} 0 -440 0 0 0.3 0.3 {}
T {OAI21} 500 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP2 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VPWR}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=GN}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VPB}
C {lab_pin.sym} 180 -300 0 0 {name=l5 lab=B}
C {lab_pin.sym} 220 -330 0 1 {name=l6 lab=VPWR}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=GN}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VPB}
C {lab_pin.sym} 80 100 0 0 {name=l9 lab=B}
C {lab_pin.sym} 120 70 0 1 {name=l10 lab=GN}
C {lab_pin.sym} 120 130 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 120 100 0 1 {name=l12 lab=VNB}
C {lab_pin.sym} 80 220 0 0 {name=l13 lab=A}
C {lab_pin.sym} 120 190 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 120 250 0 1 {name=l15 lab=VGND}
C {lab_pin.sym} 120 220 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP3 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MP4 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -180 0 0 {name=MP5 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l17 lab=inner}
C {lab_pin.sym} 520 -330 0 1 {name=l18 lab=VPWR}
C {lab_pin.sym} 520 -270 0 1 {name=l19 lab=PN}
C {lab_pin.sym} 520 -300 0 1 {name=l20 lab=VPB}
C {lab_pin.sym} 680 -300 0 0 {name=l21 lab=B}
C {lab_pin.sym} 720 -330 0 1 {name=l22 lab=VPWR}
C {lab_pin.sym} 720 -270 0 1 {name=l23 lab=m}
C {lab_pin.sym} 720 -300 0 1 {name=l24 lab=VPB}
C {lab_pin.sym} 680 -180 0 0 {name=l25 lab=A}
C {lab_pin.sym} 720 -210 0 1 {name=l26 lab=m}
C {lab_pin.sym} 720 -150 0 1 {name=l27 lab=PN}
C {lab_pin.sym} 720 -180 0 1 {name=l28 lab=VPB}
C {lab_pin.sym} 580 80 0 0 {name=l29 lab=inner}
C {lab_pin.sym} 620 50 0 1 {name=l30 lab=PN}
C {lab_pin.sym} 620 110 0 1 {name=l31 lab=y}
C {lab_pin.sym} 620 80 0 1 {name=l32 lab=VNB}
C {lab_pin.sym} 480 220 0 0 {name=l33 lab=A}
C {lab_pin.sym} 520 190 0 1 {name=l34 lab=y}
C {lab_pin.sym} 520 250 0 1 {name=l35 lab=VGND}
C {lab_pin.sym} 520 220 0 1 {name=l36 lab=VNB}
C {lab_pin.sym} 680 220 0 0 {name=l37 lab=B}
C {lab_pin.sym} 720 190 0 1 {name=l38 lab=y}
C {lab_pin.sym} 720 250 0 1 {name=l39 lab=VGND}
C {lab_pin.sym} 720 220 0 1 {name=l40 lab=VNB}
T {NAND2, inner} 1100 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MP6 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MP7 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l41 lab=A}
C {lab_pin.sym} 1120 -330 0 1 {name=l42 lab=VPWR}
C {lab_pin.sym} 1120 -270 0 1 {name=l43 lab=inner}
C {lab_pin.sym} 1120 -300 0 1 {name=l44 lab=VPB}
C {lab_pin.sym} 1280 -300 0 0 {name=l45 lab=B}
C {lab_pin.sym} 1320 -330 0 1 {name=l46 lab=VPWR}
C {lab_pin.sym} 1320 -270 0 1 {name=l47 lab=inner}
C {lab_pin.sym} 1320 -300 0 1 {name=l48 lab=VPB}
C {lab_pin.sym} 1180 100 0 0 {name=l49 lab=B}
C {lab_pin.sym} 1220 70 0 1 {name=l50 lab=inner}
C {lab_pin.sym} 1220 130 0 1 {name=l51 lab=n2}
C {lab_pin.sym} 1220 100 0 1 {name=l52 lab=VNB}
C {lab_pin.sym} 1180 220 0 0 {name=l53 lab=A}
C {lab_pin.sym} 1220 190 0 1 {name=l54 lab=n2}
C {lab_pin.sym} 1220 250 0 1 {name=l55 lab=VGND}
C {lab_pin.sym} 1220 220 0 1 {name=l56 lab=VNB}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=B}
C {opin.sym} 900 -100 0 0 {name=p3 lab=GN}
C {opin.sym} 900 -60 0 0 {name=p4 lab=PN}
C {iopin.sym} -300 300 0 1 {name=p5 lab=VGND}
C {iopin.sym} -300 260 0 1 {name=p6 lab=VNB}
C {iopin.sym} -300 -260 0 1 {name=p7 lab=VPB}
C {iopin.sym} -300 -300 0 1 {name=p8 lab=VPWR}
