v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {axc7t__razor_1: Q = D at CLK rise, SH = !D while WIN is high, ERR = Q ^ !SH} -200 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=MP1 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -560 0 0 {name=l1 lab=D}
C {lab_pin.sym} 120 -530 0 1 {name=l2 lab=DB}
C {lab_pin.sym} 120 -590 0 1 {name=l3 lab=VPWR}
C {lab_pin.sym} 120 -560 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 360 -560 0 0 {name=MP2 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -560 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 380 -530 0 1 {name=l6 lab=CKN}
C {lab_pin.sym} 380 -590 0 1 {name=l7 lab=VPWR}
C {lab_pin.sym} 380 -560 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 620 -560 0 0 {name=MP3 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -560 0 0 {name=l9 lab=CKN}
C {lab_pin.sym} 640 -530 0 1 {name=l10 lab=CKP}
C {lab_pin.sym} 640 -590 0 1 {name=l11 lab=VPWR}
C {lab_pin.sym} 640 -560 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 880 -560 0 0 {name=MP4 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -560 0 0 {name=l13 lab=CKP}
C {lab_pin.sym} 900 -530 0 1 {name=l14 lab=DB}
C {lab_pin.sym} 900 -590 0 1 {name=l15 lab=M}
C {lab_pin.sym} 900 -560 0 1 {name=l16 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -560 0 0 {name=MP5 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -560 0 0 {name=l17 lab=M}
C {lab_pin.sym} 1160 -530 0 1 {name=l18 lab=MB}
C {lab_pin.sym} 1160 -590 0 1 {name=l19 lab=VPWR}
C {lab_pin.sym} 1160 -560 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -560 0 0 {name=MP6 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -560 0 0 {name=l21 lab=MB}
C {lab_pin.sym} 1420 -530 0 1 {name=l22 lab=m1}
C {lab_pin.sym} 1420 -590 0 1 {name=l23 lab=M}
C {lab_pin.sym} 1420 -560 0 1 {name=l24 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -560 0 0 {name=MP7 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -560 0 0 {name=l25 lab=CKN}
C {lab_pin.sym} 1680 -530 0 1 {name=l26 lab=VPWR}
C {lab_pin.sym} 1680 -590 0 1 {name=l27 lab=m1}
C {lab_pin.sym} 1680 -560 0 1 {name=l28 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MP8 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -400 0 0 {name=l29 lab=CKN}
C {lab_pin.sym} 120 -370 0 1 {name=l30 lab=MB}
C {lab_pin.sym} 120 -430 0 1 {name=l31 lab=S}
C {lab_pin.sym} 120 -400 0 1 {name=l32 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=MP9 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -400 0 0 {name=l33 lab=S}
C {lab_pin.sym} 380 -370 0 1 {name=l34 lab=SB}
C {lab_pin.sym} 380 -430 0 1 {name=l35 lab=VPWR}
C {lab_pin.sym} 380 -400 0 1 {name=l36 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 620 -400 0 0 {name=MP10 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -400 0 0 {name=l37 lab=SB}
C {lab_pin.sym} 640 -370 0 1 {name=l38 lab=s1}
C {lab_pin.sym} 640 -430 0 1 {name=l39 lab=S}
C {lab_pin.sym} 640 -400 0 1 {name=l40 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 880 -400 0 0 {name=MP11 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -400 0 0 {name=l41 lab=CKP}
C {lab_pin.sym} 900 -370 0 1 {name=l42 lab=VPWR}
C {lab_pin.sym} 900 -430 0 1 {name=l43 lab=s1}
C {lab_pin.sym} 900 -400 0 1 {name=l44 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -400 0 0 {name=MP12 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -400 0 0 {name=l45 lab=SB}
C {lab_pin.sym} 1160 -370 0 1 {name=l46 lab=Q}
C {lab_pin.sym} 1160 -430 0 1 {name=l47 lab=VPWR}
C {lab_pin.sym} 1160 -400 0 1 {name=l48 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MP13 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l49 lab=WIN}
C {lab_pin.sym} 1420 -370 0 1 {name=l50 lab=WINB}
C {lab_pin.sym} 1420 -430 0 1 {name=l51 lab=VPWR}
C {lab_pin.sym} 1420 -400 0 1 {name=l52 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -400 0 0 {name=MP14 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -400 0 0 {name=l53 lab=WINB}
C {lab_pin.sym} 1680 -370 0 1 {name=l54 lab=WIND}
C {lab_pin.sym} 1680 -430 0 1 {name=l55 lab=VPWR}
C {lab_pin.sym} 1680 -400 0 1 {name=l56 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -240 0 0 {name=MP15 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -240 0 0 {name=l57 lab=WINB}
C {lab_pin.sym} 120 -210 0 1 {name=l58 lab=DB}
C {lab_pin.sym} 120 -270 0 1 {name=l59 lab=SH}
C {lab_pin.sym} 120 -240 0 1 {name=l60 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 360 -240 0 0 {name=MP16 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -240 0 0 {name=l61 lab=SH}
C {lab_pin.sym} 380 -210 0 1 {name=l62 lab=SHB}
C {lab_pin.sym} 380 -270 0 1 {name=l63 lab=VPWR}
C {lab_pin.sym} 380 -240 0 1 {name=l64 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 620 -240 0 0 {name=MP17 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -240 0 0 {name=l65 lab=SHB}
C {lab_pin.sym} 640 -210 0 1 {name=l66 lab=h1}
C {lab_pin.sym} 640 -270 0 1 {name=l67 lab=SH}
C {lab_pin.sym} 640 -240 0 1 {name=l68 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 880 -240 0 0 {name=MP18 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -240 0 0 {name=l69 lab=WIND}
C {lab_pin.sym} 900 -210 0 1 {name=l70 lab=VPWR}
C {lab_pin.sym} 900 -270 0 1 {name=l71 lab=h1}
C {lab_pin.sym} 900 -240 0 1 {name=l72 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -240 0 0 {name=MP19 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -240 0 0 {name=l73 lab=SHB}
C {lab_pin.sym} 1160 -210 0 1 {name=l74 lab=SHBB}
C {lab_pin.sym} 1160 -270 0 1 {name=l75 lab=VPWR}
C {lab_pin.sym} 1160 -240 0 1 {name=l76 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -240 0 0 {name=MP20 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -240 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 1420 -210 0 1 {name=l78 lab=e0}
C {lab_pin.sym} 1420 -270 0 1 {name=l79 lab=VPWR}
C {lab_pin.sym} 1420 -240 0 1 {name=l80 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -240 0 0 {name=MP21 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -240 0 0 {name=l81 lab=SHB}
C {lab_pin.sym} 1680 -210 0 1 {name=l82 lab=e0}
C {lab_pin.sym} 1680 -270 0 1 {name=l83 lab=VPWR}
C {lab_pin.sym} 1680 -240 0 1 {name=l84 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -80 0 0 {name=MP22 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -80 0 0 {name=l85 lab=SB}
C {lab_pin.sym} 120 -50 0 1 {name=l86 lab=ERR}
C {lab_pin.sym} 120 -110 0 1 {name=l87 lab=e0}
C {lab_pin.sym} 120 -80 0 1 {name=l88 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 360 -80 0 0 {name=MP23 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -80 0 0 {name=l89 lab=SHBB}
C {lab_pin.sym} 380 -50 0 1 {name=l90 lab=ERR}
C {lab_pin.sym} 380 -110 0 1 {name=l91 lab=e0}
C {lab_pin.sym} 380 -80 0 1 {name=l92 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l93 lab=D}
C {lab_pin.sym} 120 170 0 1 {name=l94 lab=DB}
C {lab_pin.sym} 120 230 0 1 {name=l95 lab=VGND}
C {lab_pin.sym} 120 200 0 1 {name=l96 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 200 0 0 {name=l97 lab=CLK}
C {lab_pin.sym} 380 170 0 1 {name=l98 lab=CKN}
C {lab_pin.sym} 380 230 0 1 {name=l99 lab=VGND}
C {lab_pin.sym} 380 200 0 1 {name=l100 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 200 0 0 {name=l101 lab=CKN}
C {lab_pin.sym} 640 170 0 1 {name=l102 lab=CKP}
C {lab_pin.sym} 640 230 0 1 {name=l103 lab=VGND}
C {lab_pin.sym} 640 200 0 1 {name=l104 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 200 0 0 {name=l105 lab=CKN}
C {lab_pin.sym} 900 170 0 1 {name=l106 lab=DB}
C {lab_pin.sym} 900 230 0 1 {name=l107 lab=M}
C {lab_pin.sym} 900 200 0 1 {name=l108 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 200 0 0 {name=l109 lab=M}
C {lab_pin.sym} 1160 170 0 1 {name=l110 lab=MB}
C {lab_pin.sym} 1160 230 0 1 {name=l111 lab=VGND}
C {lab_pin.sym} 1160 200 0 1 {name=l112 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l113 lab=MB}
C {lab_pin.sym} 1420 170 0 1 {name=l114 lab=m2}
C {lab_pin.sym} 1420 230 0 1 {name=l115 lab=M}
C {lab_pin.sym} 1420 200 0 1 {name=l116 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1660 200 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 200 0 0 {name=l117 lab=CKP}
C {lab_pin.sym} 1680 170 0 1 {name=l118 lab=VGND}
C {lab_pin.sym} 1680 230 0 1 {name=l119 lab=m2}
C {lab_pin.sym} 1680 200 0 1 {name=l120 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 360 0 0 {name=l121 lab=CKP}
C {lab_pin.sym} 120 330 0 1 {name=l122 lab=MB}
C {lab_pin.sym} 120 390 0 1 {name=l123 lab=S}
C {lab_pin.sym} 120 360 0 1 {name=l124 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 360 360 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 360 0 0 {name=l125 lab=S}
C {lab_pin.sym} 380 330 0 1 {name=l126 lab=SB}
C {lab_pin.sym} 380 390 0 1 {name=l127 lab=VGND}
C {lab_pin.sym} 380 360 0 1 {name=l128 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 360 0 0 {name=l129 lab=SB}
C {lab_pin.sym} 640 330 0 1 {name=l130 lab=s2}
C {lab_pin.sym} 640 390 0 1 {name=l131 lab=S}
C {lab_pin.sym} 640 360 0 1 {name=l132 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 880 360 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 360 0 0 {name=l133 lab=CKN}
C {lab_pin.sym} 900 330 0 1 {name=l134 lab=VGND}
C {lab_pin.sym} 900 390 0 1 {name=l135 lab=s2}
C {lab_pin.sym} 900 360 0 1 {name=l136 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1140 360 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 360 0 0 {name=l137 lab=SB}
C {lab_pin.sym} 1160 330 0 1 {name=l138 lab=Q}
C {lab_pin.sym} 1160 390 0 1 {name=l139 lab=VGND}
C {lab_pin.sym} 1160 360 0 1 {name=l140 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 360 0 0 {name=l141 lab=WIN}
C {lab_pin.sym} 1420 330 0 1 {name=l142 lab=WINB}
C {lab_pin.sym} 1420 390 0 1 {name=l143 lab=VGND}
C {lab_pin.sym} 1420 360 0 1 {name=l144 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1660 360 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 360 0 0 {name=l145 lab=WINB}
C {lab_pin.sym} 1680 330 0 1 {name=l146 lab=WIND}
C {lab_pin.sym} 1680 390 0 1 {name=l147 lab=VGND}
C {lab_pin.sym} 1680 360 0 1 {name=l148 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 520 0 0 {name=l149 lab=WIND}
C {lab_pin.sym} 120 490 0 1 {name=l150 lab=DB}
C {lab_pin.sym} 120 550 0 1 {name=l151 lab=SH}
C {lab_pin.sym} 120 520 0 1 {name=l152 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=MN16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 520 0 0 {name=l153 lab=SH}
C {lab_pin.sym} 380 490 0 1 {name=l154 lab=SHB}
C {lab_pin.sym} 380 550 0 1 {name=l155 lab=VGND}
C {lab_pin.sym} 380 520 0 1 {name=l156 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 520 0 0 {name=l157 lab=SHB}
C {lab_pin.sym} 640 490 0 1 {name=l158 lab=h2}
C {lab_pin.sym} 640 550 0 1 {name=l159 lab=SH}
C {lab_pin.sym} 640 520 0 1 {name=l160 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=MN18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 520 0 0 {name=l161 lab=WINB}
C {lab_pin.sym} 900 490 0 1 {name=l162 lab=VGND}
C {lab_pin.sym} 900 550 0 1 {name=l163 lab=h2}
C {lab_pin.sym} 900 520 0 1 {name=l164 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1140 520 0 0 {name=MN19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 520 0 0 {name=l165 lab=SHB}
C {lab_pin.sym} 1160 490 0 1 {name=l166 lab=SHBB}
C {lab_pin.sym} 1160 550 0 1 {name=l167 lab=VGND}
C {lab_pin.sym} 1160 520 0 1 {name=l168 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=MN20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 520 0 0 {name=l169 lab=Q}
C {lab_pin.sym} 1420 490 0 1 {name=l170 lab=ERR}
C {lab_pin.sym} 1420 550 0 1 {name=l171 lab=e3}
C {lab_pin.sym} 1420 520 0 1 {name=l172 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1660 520 0 0 {name=MN21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 520 0 0 {name=l173 lab=SHB}
C {lab_pin.sym} 1680 490 0 1 {name=l174 lab=e3}
C {lab_pin.sym} 1680 550 0 1 {name=l175 lab=VGND}
C {lab_pin.sym} 1680 520 0 1 {name=l176 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 100 680 0 0 {name=MN22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 680 0 0 {name=l177 lab=SB}
C {lab_pin.sym} 120 650 0 1 {name=l178 lab=ERR}
C {lab_pin.sym} 120 710 0 1 {name=l179 lab=e4}
C {lab_pin.sym} 120 680 0 1 {name=l180 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 360 680 0 0 {name=MN23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 680 0 0 {name=l181 lab=SHBB}
C {lab_pin.sym} 380 650 0 1 {name=l182 lab=e4}
C {lab_pin.sym} 380 710 0 1 {name=l183 lab=VGND}
C {lab_pin.sym} 380 680 0 1 {name=l184 lab=VNB}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=D}
C {opin.sym} 2100 -20 0 0 {name=p3 lab=ERR}
C {opin.sym} 2100 -60 0 0 {name=p4 lab=Q}
C {iopin.sym} -200 400 0 1 {name=p5 lab=VGND}
C {iopin.sym} -200 360 0 1 {name=p6 lab=VNB}
C {iopin.sym} -200 -360 0 1 {name=p7 lab=VPB}
C {iopin.sym} -200 -400 0 1 {name=p8 lab=VPWR}
C {ipin.sym} -200 -20 0 0 {name=p9 lab=WIN}
