v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=clk_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W=2 light load on the 50 Ohm source} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=l5 lab=clk}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=clk_n}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=in_stack}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {W=2 two in series, light load on the 50 Ohm source} 510 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 1 {name=l145 lab=pd_n}
C {lab_pin.sym} 1620 -30 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l147 lab=in_stack}
C {lab_pin.sym} 1620 0 0 0 {name=l148 lab=vdd}
T {minimum, ties in_stack to vdd in power-down} 1710 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 1 {name=l9 lab=clk_n}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=clk_in}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {W=4 fanout of three} 910 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l13 lab=clk_n}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=clk_in}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {W=2 fanout of three} 1310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=pd_n}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {W=0.84 static signal} 110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 1 {name=l21 lab=pd}
C {lab_pin.sym} 420 170 0 0 {name=l22 lab=pd_n}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
T {minimum, static signal} 510 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 200 0 1 {name=l25 lab=clk_in}
C {lab_pin.sym} 820 170 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l27 lab=gate_n}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=vdd}
T {W=4 sets the delay clk to clk_buf} 910 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 1 {name=l29 lab=pd_n}
C {lab_pin.sym} 1220 170 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=clk_n}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=vdd}
T {W=0.84 static, holds clk_n high in power-down} 1310 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 1 {name=l33 lab=clk_in}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=gate_n}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {W=2 sets the delay clk to clk_buf} 110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 1 {name=l37 lab=pd_n}
C {lab_pin.sym} 420 370 0 0 {name=l38 lab=in_stack}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vss}
T {W=2 two in series} 510 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M11 L=0.15 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 400 0 1 {name=l41 lab=gate_n}
C {lab_pin.sym} 820 370 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 820 430 0 0 {name=l43 lab=gated}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=vdd}
T {W=18 fanout of three} 910 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M12 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 400 0 1 {name=l45 lab=gate_n}
C {lab_pin.sym} 1220 370 0 0 {name=l46 lab=gated}
C {lab_pin.sym} 1220 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=vss}
T {W=8 fanout of three} 1310 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=56 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 1 {name=l49 lab=gated}
C {lab_pin.sym} 20 570 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=drive_n}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {fanout of three into the last stage} 110 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 L=0.15 W=26 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 1 {name=l53 lab=gated}
C {lab_pin.sym} 420 570 0 0 {name=l54 lab=drive_n}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
T {fanout of three into the last stage} 510 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M15 L=0.15 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 1 {name=l57 lab=drive_n}
C {lab_pin.sym} 820 570 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=clk_buf}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vdd}
T {55 ps edges into 0.75 pF at tt} 910 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M16 L=0.15 W=72 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 1 {name=l61 lab=drive_n}
C {lab_pin.sym} 1220 570 0 0 {name=l62 lab=clk_buf}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
T {55 ps edges into 0.75 pF at tt} 1310 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 1 {name=l65 lab=gated}
C {lab_pin.sym} 20 770 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=delay1}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vdd}
T {delay stage, equal rise and fall} 110 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 800 0 1 {name=l69 lab=gated}
C {lab_pin.sym} 420 770 0 0 {name=l70 lab=delay1}
C {lab_pin.sym} 420 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l72 lab=vss}
T {delay stage, equal rise and fall} 510 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 800 0 1 {name=l73 lab=delay1}
C {lab_pin.sym} 820 770 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 820 830 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l76 lab=vss}
T {gate load, tracks the corner} 910 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 800 0 1 {name=l77 lab=delay1}
C {lab_pin.sym} 1220 770 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1220 830 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l80 lab=vdd}
T {gate load, tracks the corner} 1310 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 1 {name=l81 lab=delay1}
C {lab_pin.sym} 20 970 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=delay2}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=vdd}
T {delay stage, equal rise and fall} 110 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1000 0 1 {name=l85 lab=delay1}
C {lab_pin.sym} 420 970 0 0 {name=l86 lab=delay2}
C {lab_pin.sym} 420 1030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l88 lab=vss}
T {delay stage, equal rise and fall} 510 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1000 0 1 {name=l89 lab=delay2}
C {lab_pin.sym} 820 970 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 820 1030 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l92 lab=vss}
T {gate load, tracks the corner} 910 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 1 {name=l93 lab=delay2}
C {lab_pin.sym} 1220 970 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l96 lab=vdd}
T {gate load, tracks the corner} 1310 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 1 {name=l97 lab=delay2}
C {lab_pin.sym} 20 1170 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=delay3}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
T {delay stage, equal rise and fall} 110 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1200 0 1 {name=l101 lab=delay2}
C {lab_pin.sym} 420 1170 0 0 {name=l102 lab=delay3}
C {lab_pin.sym} 420 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l104 lab=vss}
T {delay stage, equal rise and fall} 510 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 1 {name=l105 lab=delay3}
C {lab_pin.sym} 820 1170 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 820 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l108 lab=vss}
T {gate load, tracks the corner} 910 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 1 {name=l109 lab=delay3}
C {lab_pin.sym} 1220 1170 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vdd}
T {gate load, tracks the corner} 1310 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M29 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1400 0 1 {name=l113 lab=delay7}
C {lab_pin.sym} 20 1370 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 20 1430 0 0 {name=l115 lab=late_gate}
C {lab_pin.sym} 20 1400 0 0 {name=l116 lab=vdd}
T {W=6 NAND pull-up} 110 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M30 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1400 0 1 {name=l117 lab=pd_n}
C {lab_pin.sym} 420 1370 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 420 1430 0 0 {name=l119 lab=late_gate}
C {lab_pin.sym} 420 1400 0 0 {name=l120 lab=vdd}
T {W=6 NAND pull-up} 510 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1400 0 1 {name=l121 lab=delay7}
C {lab_pin.sym} 820 1370 0 0 {name=l122 lab=late_gate}
C {lab_pin.sym} 820 1430 0 0 {name=l123 lab=late_stack}
C {lab_pin.sym} 820 1400 0 0 {name=l124 lab=vss}
T {W=4 two in series} 910 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M32 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 1 {name=l125 lab=pd_n}
C {lab_pin.sym} 1220 1370 0 0 {name=l126 lab=late_stack}
C {lab_pin.sym} 1220 1430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l128 lab=vss}
T {W=4 two in series} 1310 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M33 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 1 {name=l129 lab=late_gate}
C {lab_pin.sym} 20 1570 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 20 1630 0 0 {name=l131 lab=late_drive_n}
C {lab_pin.sym} 20 1600 0 0 {name=l132 lab=vdd}
T {fanout of three} 110 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M34 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1600 0 1 {name=l133 lab=late_gate}
C {lab_pin.sym} 420 1570 0 0 {name=l134 lab=late_drive_n}
C {lab_pin.sym} 420 1630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l136 lab=vss}
T {fanout of three} 510 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=M35 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1600 0 1 {name=l137 lab=late_drive_n}
C {lab_pin.sym} 820 1570 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 820 1630 0 0 {name=l139 lab=clk_late}
C {lab_pin.sym} 820 1600 0 0 {name=l140 lab=vdd}
T {drives 0.3 pF of clk_late} 910 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M36 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 1 {name=l141 lab=late_drive_n}
C {lab_pin.sym} 1220 1570 0 0 {name=l142 lab=clk_late}
C {lab_pin.sym} 1220 1630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l144 lab=vss}
T {drives 0.3 pF of clk_late} 1310 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1800 0 1 {name=l201 lab=delay3}
C {lab_pin.sym} 20 1770 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 20 1830 0 0 {name=l203 lab=delay4}
C {lab_pin.sym} 20 1800 0 0 {name=l204 lab=vdd}
T {delay stage, equal rise and fall} 110 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1800 0 1 {name=l205 lab=delay3}
C {lab_pin.sym} 420 1770 0 0 {name=l206 lab=delay4}
C {lab_pin.sym} 420 1830 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l208 lab=vss}
T {delay stage, equal rise and fall} 510 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1800 0 1 {name=l209 lab=delay4}
C {lab_pin.sym} 820 1770 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 820 1830 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l212 lab=vss}
T {gate load, tracks the corner} 910 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 1 {name=l213 lab=delay4}
C {lab_pin.sym} 1220 1770 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 1220 1830 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1220 1800 0 0 {name=l216 lab=vdd}
T {gate load, tracks the corner} 1310 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2000 0 1 {name=l217 lab=delay4}
C {lab_pin.sym} 20 1970 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 20 2030 0 0 {name=l219 lab=delay5}
C {lab_pin.sym} 20 2000 0 0 {name=l220 lab=vdd}
T {delay stage, equal rise and fall} 110 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2000 0 1 {name=l221 lab=delay4}
C {lab_pin.sym} 420 1970 0 0 {name=l222 lab=delay5}
C {lab_pin.sym} 420 2030 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=l224 lab=vss}
T {delay stage, equal rise and fall} 510 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2000 0 1 {name=l225 lab=delay5}
C {lab_pin.sym} 820 1970 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 820 2030 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 820 2000 0 0 {name=l228 lab=vss}
T {gate load, tracks the corner} 910 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 1 {name=l229 lab=delay5}
C {lab_pin.sym} 1220 1970 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 1220 2030 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1220 2000 0 0 {name=l232 lab=vdd}
T {gate load, tracks the corner} 1310 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2200 0 1 {name=l261 lab=delay5}
C {lab_pin.sym} 20 2170 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} 20 2230 0 0 {name=l263 lab=delay6}
C {lab_pin.sym} 20 2200 0 0 {name=l264 lab=vdd}
T {unloaded delay stage, trims clk_late to the 4 mV decision at ff} 110 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2200 0 1 {name=l265 lab=delay5}
C {lab_pin.sym} 420 2170 0 0 {name=l266 lab=delay6}
C {lab_pin.sym} 420 2230 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 420 2200 0 0 {name=l268 lab=vss}
T {unloaded delay stage, trims clk_late to the 4 mV decision at ff} 510 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2400 0 1 {name=l269 lab=delay6}
C {lab_pin.sym} 20 2370 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 20 2430 0 0 {name=l271 lab=delay7}
C {lab_pin.sym} 20 2400 0 0 {name=l272 lab=vdd}
T {unloaded delay stage, trims clk_late to the 4 mV decision at ff} 110 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2400 0 1 {name=l273 lab=delay6}
C {lab_pin.sym} 420 2370 0 0 {name=l274 lab=delay7}
C {lab_pin.sym} 420 2430 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l276 lab=vss}
T {unloaded delay stage, trims clk_late to the 4 mV decision at ff} 510 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2200 0 1 {name=l277 lab=delay6}
C {lab_pin.sym} 820 2170 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 820 2230 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 820 2200 0 0 {name=l280 lab=vss}
T {gate load, moves clk_late after the drawn row's 4 mV decision} 910 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=M51 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2200 0 1 {name=l281 lab=delay6}
C {lab_pin.sym} 1220 2170 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 1220 2230 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 1220 2200 0 0 {name=l284 lab=vdd}
T {gate load, moves clk_late after the drawn row's 4 mV decision} 1310 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2400 0 1 {name=l285 lab=delay7}
C {lab_pin.sym} 820 2370 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 820 2430 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l288 lab=vss}
T {gate load, moves clk_late after the drawn row's 4 mV decision} 910 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=M53 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2400 0 1 {name=l289 lab=delay7}
C {lab_pin.sym} 1220 2370 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 1220 2430 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 1220 2400 0 0 {name=l292 lab=vdd}
T {gate load, moves clk_late after the drawn row's 4 mV decision} 1310 2390 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 40 0 0 {name=p2 lab=pd}
C {opin.sym} -300 80 0 0 {name=p3 lab=clk_buf}
C {opin.sym} -300 120 0 0 {name=p4 lab=clk_late}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
