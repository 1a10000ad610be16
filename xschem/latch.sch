v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=clk_b}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W=2 local clock inverter, clk_b rises fast to start evaluation} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=l5 lab=clk}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=clk_b}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {W=1 local clock inverter, clk_b falls to start reset} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MT L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 1 {name=l9 lab=clk_b}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {W=3 tail, regeneration within 0.15 ns of clk_b at ss} 910 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MIN L=0.3 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l13 lab=inp}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=inner_n}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {W=8 L=0.3 nf=2 input pair, W.L 2.4 sets the latch offset} 1310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MIP L=0.3 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=inner_p}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {W=8 L=0.3 nf=2 input pair, W.L 2.4 sets the latch offset} 110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 1 {name=l21 lab=latp}
C {lab_pin.sym} 420 170 0 0 {name=l22 lab=latn}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=inner_n}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
T {W=2 NMOS cross pair} 510 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 200 0 1 {name=l25 lab=latn}
C {lab_pin.sym} 820 170 0 0 {name=l26 lab=latp}
C {lab_pin.sym} 820 230 0 0 {name=l27 lab=inner_p}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
T {W=2 NMOS cross pair} 910 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPN L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 1 {name=l29 lab=latp}
C {lab_pin.sym} 1220 230 0 0 {name=l30 lab=latn}
C {lab_pin.sym} 1220 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=vdd}
T {W=3 PMOS cross pair, restores the high node that feeds the detector} 1310 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPP L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 1 {name=l33 lab=latn}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=latp}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {W=3 PMOS cross pair, restores the high node that feeds the detector} 110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 1 {name=l37 lab=clk_b}
C {lab_pin.sym} 420 430 0 0 {name=l38 lab=latn}
C {lab_pin.sym} 420 370 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vdd}
T {W=1 reset to vdd within the high half of clk at ss} 510 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MRP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 400 0 1 {name=l41 lab=clk_b}
C {lab_pin.sym} 820 430 0 0 {name=l42 lab=latp}
C {lab_pin.sym} 820 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=vdd}
T {W=1 reset to vdd within the high half of clk at ss} 910 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MRIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 400 0 1 {name=l45 lab=clk_b}
C {lab_pin.sym} 1220 430 0 0 {name=l46 lab=inner_n}
C {lab_pin.sym} 1220 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=vdd}
T {W=0.5 inner reset, so no charge from the last decision is left} 1310 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MRIP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 1 {name=l49 lab=clk_b}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=inner_p}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {W=0.5 inner reset, so no charge from the last decision is left} 110 590 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {opin.sym} -300 120 0 0 {name=p4 lab=latp}
C {opin.sym} -300 160 0 0 {name=p5 lab=latn}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
