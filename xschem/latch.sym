v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
L 4 -100 -30 -80 -30 {}
T {inp} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
L 4 -100 -10 -80 -10 {}
T {inn} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=clk dir=in}
L 4 -100 10 -80 10 {}
T {clk} -75 4 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=latp dir=out}
L 4 100 -30 80 -30 {}
T {latp} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=latn dir=out}
L 4 100 -10 80 -10 {}
T {latn} 75 -16 0 1 0.15 0.15 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vdd dir=inout}
L 4 -20 -70 -20 -50 {}
T {vdd} -17 -46 0 0 0.15 0.15 {}
B 5 17.5 67.5 22.5 72.5 {name=vss dir=inout}
L 4 20 70 20 50 {}
T {vss} 23 36 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 25 0 0 0.2 0.2 {}
