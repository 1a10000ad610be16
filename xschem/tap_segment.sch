v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R1 W=64 L=2.6 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=b}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=a}
T {W=64 L=2.6 is 1.96 Ohm, 63 Ohm ladder so the input coupling moves the taps by under 0.25 LSB at ff with res high, 0.9 % mismatch} 60 -10 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=a}
C {iopin.sym} -300 40 0 0 {name=p2 lab=b}
