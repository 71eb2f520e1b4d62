v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {axc7t__tap_1: the nwell is tied to VPWR and the substrate to VGND} -160 -120 0 0 0.3 0.3 {}
T {by the taps under the rails; there is no device} -160 -90 0 0 0.3 0.3 {}
C {iopin.sym} -100 20 0 1 {name=p1 lab=VGND}
C {iopin.sym} -100 -20 0 1 {name=p2 lab=VPWR}
