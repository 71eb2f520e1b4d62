v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {axc7t__xor2_1: X = A ^ B = !((A & B) | nor) by an AOI21, with nor = !(A | B) from a NOR2} -300 -520 0 0 0.4 0.4 {}
T {NOR2} 0 -440 0 0 0.3 0.3 {}
T {AOI21} 500 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MP1 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -180 0 0 {name=MP2 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=B}
C {lab_pin.sym} 120 -330 0 1 {name=l2 lab=VPWR}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=p1}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=VPB}
C {lab_pin.sym} 80 -180 0 0 {name=l5 lab=A}
C {lab_pin.sym} 120 -210 0 1 {name=l6 lab=p1}
C {lab_pin.sym} 120 -150 0 1 {name=l7 lab=nor}
C {lab_pin.sym} 120 -180 0 1 {name=l8 lab=VPB}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=nor}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=VGND}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VNB}
C {lab_pin.sym} 180 100 0 0 {name=l13 lab=B}
C {lab_pin.sym} 220 70 0 1 {name=l14 lab=nor}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=VGND}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP3 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MP4 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=MP5 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l17 lab=A}
C {lab_pin.sym} 520 -330 0 1 {name=l18 lab=VPWR}
C {lab_pin.sym} 520 -270 0 1 {name=l19 lab=m}
C {lab_pin.sym} 520 -300 0 1 {name=l20 lab=VPB}
C {lab_pin.sym} 680 -300 0 0 {name=l21 lab=B}
C {lab_pin.sym} 720 -330 0 1 {name=l22 lab=VPWR}
C {lab_pin.sym} 720 -270 0 1 {name=l23 lab=m}
C {lab_pin.sym} 720 -300 0 1 {name=l24 lab=VPB}
C {lab_pin.sym} 580 -180 0 0 {name=l25 lab=nor}
C {lab_pin.sym} 620 -210 0 1 {name=l26 lab=m}
C {lab_pin.sym} 620 -150 0 1 {name=l27 lab=X}
C {lab_pin.sym} 620 -180 0 1 {name=l28 lab=VPB}
C {lab_pin.sym} 480 100 0 0 {name=l29 lab=A}
C {lab_pin.sym} 520 70 0 1 {name=l30 lab=X}
C {lab_pin.sym} 520 130 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 520 100 0 1 {name=l32 lab=VNB}
C {lab_pin.sym} 480 220 0 0 {name=l33 lab=B}
C {lab_pin.sym} 520 190 0 1 {name=l34 lab=n1}
C {lab_pin.sym} 520 250 0 1 {name=l35 lab=VGND}
C {lab_pin.sym} 520 220 0 1 {name=l36 lab=VNB}
C {lab_pin.sym} 680 100 0 0 {name=l37 lab=nor}
C {lab_pin.sym} 720 70 0 1 {name=l38 lab=X}
C {lab_pin.sym} 720 130 0 1 {name=l39 lab=VGND}
C {lab_pin.sym} 720 100 0 1 {name=l40 lab=VNB}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=B}
C {iopin.sym} -300 300 0 1 {name=p3 lab=VGND}
C {iopin.sym} -300 260 0 1 {name=p4 lab=VNB}
C {iopin.sym} -300 -260 0 1 {name=p5 lab=VPB}
C {iopin.sym} -300 -300 0 1 {name=p6 lab=VPWR}
C {opin.sym} 900 -100 0 0 {name=p7 lab=X}
