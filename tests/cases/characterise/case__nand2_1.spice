** a two-input NAND in xschem's netlist form, for the characteriser's tests
.subckt case__nand2_1 A B Y VGND VNB VPB VPWR
*.PININFO A:I B:I Y:O VGND:B VNB:B VPB:B VPWR:B
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
