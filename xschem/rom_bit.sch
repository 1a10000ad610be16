v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=wl}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=bl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {two fingers share one small drain on bl} 110 -10 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=wl}
C {iopin.sym} -300 40 0 0 {name=p2 lab=bl}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vss}
