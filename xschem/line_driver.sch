v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=above}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=above_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W=2 inverter on above, turns the line below on quickly after a late decision} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=l5 lab=above}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=above_n}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {W=1.4 keeps the threshold below mid-supply at ff} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 1 {name=l9 lab=below}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=select_n}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {W=2 NAND3 pull-up, turns a line off within 80 ps of t} 910 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l13 lab=here}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=select_n}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {W=2 NAND3 pull-up, turns a line off within 80 ps of t} 1310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 1 {name=l17 lab=above_n}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=select_n}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {W=0.84 NAND3 pull-up, switches only in reset} 110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 1 {name=l21 lab=above_n}
C {lab_pin.sym} 420 170 0 0 {name=l22 lab=select_n}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=stack1}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
T {W=3 three in series, fast with here at mid-supply} 510 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 200 0 1 {name=l25 lab=here}
C {lab_pin.sym} 820 170 0 0 {name=l26 lab=stack1}
C {lab_pin.sym} 820 230 0 0 {name=l27 lab=stack2}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
T {W=3 three in series, fast with here at mid-supply} 910 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 1 {name=l29 lab=below}
C {lab_pin.sym} 1220 170 0 0 {name=l30 lab=stack2}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {W=3 three in series, fast with here at mid-supply} 1310 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 1 {name=l33 lab=clk_buf}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=pull1}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {W=10 stack of three drives the word line and up to five ROM cells} 110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M10 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 1 {name=l37 lab=clk_late}
C {lab_pin.sym} 420 370 0 0 {name=l38 lab=pull1}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=pull2}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vdd}
T {W=10 stack of three drives the word line and up to five ROM cells} 510 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M11 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 400 0 1 {name=l41 lab=select_n}
C {lab_pin.sym} 820 370 0 0 {name=l42 lab=pull2}
C {lab_pin.sym} 820 430 0 0 {name=l43 lab=wl}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=vdd}
T {W=10 next to wl, so the stack charge stays off an unselected line} 910 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 400 0 1 {name=l45 lab=select_n}
C {lab_pin.sym} 1220 370 0 0 {name=l46 lab=wl}
C {lab_pin.sym} 1220 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=vss}
T {W=0.84 word line off} 1310 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 1 {name=l49 lab=clk_buf}
C {lab_pin.sym} 20 570 0 0 {name=l50 lab=wl}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {W=0.84 word line off at the TSPC edge} 110 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 1 {name=l53 lab=clk_late}
C {lab_pin.sym} 420 570 0 0 {name=l54 lab=wl}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
T {W=0.84 word line off} 510 590 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=below}
C {ipin.sym} -300 40 0 0 {name=p2 lab=here}
C {ipin.sym} -300 80 0 0 {name=p3 lab=above}
C {ipin.sym} -300 120 0 0 {name=p4 lab=clk_buf}
C {ipin.sym} -300 160 0 0 {name=p5 lab=clk_late}
C {opin.sym} -300 200 0 0 {name=p6 lab=wl}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
