v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {axc7t__black_aoi_1: GN = !(GH | PH & GL) by an AOI21, PN = !(PH & PL) by a NAND2} -200 -520 0 0 0.4 0.4 {}
T {AOI21} 200 -440 0 0 0.3 0.3 {}
T {NAND2} 600 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP2 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP3 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=MP1 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=PH}
C {lab_pin.sym} 220 -330 0 1 {name=l2 lab=VPWR}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=m}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=VPB}
C {lab_pin.sym} 380 -300 0 0 {name=l5 lab=GL}
C {lab_pin.sym} 420 -330 0 1 {name=l6 lab=VPWR}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=m}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=VPB}
C {lab_pin.sym} 280 -160 0 0 {name=l9 lab=GH}
C {lab_pin.sym} 320 -190 0 1 {name=l10 lab=m}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=GN}
C {lab_pin.sym} 320 -160 0 1 {name=l12 lab=VPB}
C {lab_pin.sym} 80 100 0 0 {name=l13 lab=GH}
C {lab_pin.sym} 120 70 0 1 {name=l14 lab=GN}
C {lab_pin.sym} 120 130 0 1 {name=l15 lab=VGND}
C {lab_pin.sym} 120 100 0 1 {name=l16 lab=VNB}
C {lab_pin.sym} 380 100 0 0 {name=l17 lab=PH}
C {lab_pin.sym} 420 70 0 1 {name=l18 lab=GN}
C {lab_pin.sym} 420 130 0 1 {name=l19 lab=n1}
C {lab_pin.sym} 420 100 0 1 {name=l20 lab=VNB}
C {lab_pin.sym} 380 220 0 0 {name=l21 lab=GL}
C {lab_pin.sym} 420 190 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 420 250 0 1 {name=l23 lab=VGND}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP4 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP5 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l25 lab=PH}
C {lab_pin.sym} 620 -330 0 1 {name=l26 lab=VPWR}
C {lab_pin.sym} 620 -270 0 1 {name=l27 lab=PN}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=VPB}
C {lab_pin.sym} 780 -300 0 0 {name=l29 lab=PL}
C {lab_pin.sym} 820 -330 0 1 {name=l30 lab=VPWR}
C {lab_pin.sym} 820 -270 0 1 {name=l31 lab=PN}
C {lab_pin.sym} 820 -300 0 1 {name=l32 lab=VPB}
C {lab_pin.sym} 680 100 0 0 {name=l33 lab=PH}
C {lab_pin.sym} 720 70 0 1 {name=l34 lab=PN}
C {lab_pin.sym} 720 130 0 1 {name=l35 lab=n2}
C {lab_pin.sym} 720 100 0 1 {name=l36 lab=VNB}
C {lab_pin.sym} 680 220 0 0 {name=l37 lab=PL}
C {lab_pin.sym} 720 190 0 1 {name=l38 lab=n2}
C {lab_pin.sym} 720 250 0 1 {name=l39 lab=VGND}
C {lab_pin.sym} 720 220 0 1 {name=l40 lab=VNB}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=GH}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=GL}
C {opin.sym} 1000 -100 0 0 {name=p3 lab=GN}
C {ipin.sym} -200 -20 0 0 {name=p4 lab=PH}
C {ipin.sym} -200 20 0 0 {name=p5 lab=PL}
C {opin.sym} 1000 -60 0 0 {name=p6 lab=PN}
C {iopin.sym} -200 300 0 1 {name=p7 lab=VGND}
C {iopin.sym} -200 260 0 1 {name=p8 lab=VNB}
C {iopin.sym} -200 -260 0 1 {name=p9 lab=VPB}
C {iopin.sym} -200 -300 0 1 {name=p10 lab=VPWR}
