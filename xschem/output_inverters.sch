v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=latn}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=latn_b}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=latp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W=0.6 source on latp, conducts only when latn exceeds latp by a threshold} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=l5 lab=latn}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=latn_b}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {W=0.84 restores latn_b early in reset} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 1 {name=l9 lab=latp}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=latp_b}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=latn}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {copy of M1 with source on latn, equal load on latp} 910 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l13 lab=latp}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=latp_b}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {copy of M2, equal load on latp} 1310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 1 {name=l17 lab=latn_b}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=t_b}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {W=1.8 fast t_b rise, so t falls early} 110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 1 {name=l21 lab=latn_b}
C {lab_pin.sym} 420 170 0 0 {name=l22 lab=t_b}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
T {minimum, t_b falls only at reset} 510 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 200 0 1 {name=l25 lab=latp_b}
C {lab_pin.sym} 820 170 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l27 lab=spare}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=vdd}
T {copy of M5, dummy load on latp_b} 910 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 1 {name=l29 lab=latp_b}
C {lab_pin.sym} 1220 170 0 0 {name=l30 lab=spare}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {copy of M6, dummy load on latp_b} 1310 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 1 {name=l33 lab=t_b}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=t}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {W=4 pulls about 30 fF of t (wire and three line drivers) down after a decision} 110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 1 {name=l37 lab=t_b}
C {lab_pin.sym} 420 370 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=t}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vdd}
T {W=2 raises t early in reset} 510 390 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=latp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=latn}
C {opin.sym} -300 80 0 0 {name=p3 lab=t}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
