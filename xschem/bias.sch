v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MSW L=0.3 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 1 {name=l1 lab=pd}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=vref}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {W=12 L=0.3 switch, source on vref, 0.13 V drop with its body on vdd, L=0.3 for low leakage hot} 110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RREF W=1.41 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 400 -170 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 380 -200 0 1 {name=l7 lab=vss}
T {W=1.41 L=18 from vref, so the current does not follow vdd, 181 uA a tail at tt and 208 uA at ff 85 C 1.71 V for a gain of 6.15 there} 510 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 1 {name=l8 lab=pd}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 820 -170 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l11 lab=vss}
T {W=1 minimum, holds vbn low in power-down} 910 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD1 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l12 lab=vbn}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l15 lab=vss}
T {W=64 L=1 nf=8 diode, same fingers as the tail, 1:1 mirror} 110 -10 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=pd}
C {iopin.sym} -300 40 0 0 {name=p5 lab=vref}
C {opin.sym} -300 80 0 0 {name=p2 lab=vbn}
C {iopin.sym} -300 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vss}
