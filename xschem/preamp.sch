v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RN W=0.69 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=outn}
C {lab_pin.sym} -20 -200 0 1 {name=l3 lab=vss}
T {W=0.69 L=12.5 load, a characterised width, 6.4 kOhm for a gain of 6 at ff 85 C 1.71 V, a quarter of the 1.41 um bar's capacitance to substrate for the bandwidth at ss 85 C} 110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RP W=0.69 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 400 -170 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 380 -200 0 1 {name=l6 lab=vss}
T {W=0.69 L=12.5 load, a characterised width, 6.4 kOhm for a gain of 6 at ff 85 C 1.71 V, a quarter of the 1.41 um bar's capacitance to substrate for the bandwidth at ss 85 C} 510 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA1 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l7 lab=vin}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=outn}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
T {W=12 L=0.5 finger A of A B B A, W.L 12 a side for 1.55 mV offset} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB1 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=l11 lab=vtap}
C {lab_pin.sym} 420 -30 0 0 {name=l12 lab=outp}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=vss}
T {W=12 L=0.5 finger B of A B B A, W.L 12 a side for 1.55 mV offset} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB2 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 1 {name=l15 lab=vtap}
C {lab_pin.sym} 820 -30 0 0 {name=l16 lab=outp}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
T {W=12 L=0.5 finger B of A B B A, W.L 12 a side for 1.55 mV offset} 910 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MA2 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l19 lab=vin}
C {lab_pin.sym} 1220 -30 0 0 {name=l20 lab=outn}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l22 lab=vss}
T {W=12 L=0.5 finger A of A B B A, W.L 12 a side for 1.55 mV offset} 1310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT1 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 20 170 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vss}
T {W=64 L=1 nf=8 tail, 0.13 V over Vdsat at tap 1 ss} 110 190 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vin}
C {ipin.sym} -300 40 0 0 {name=p2 lab=vtap}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
