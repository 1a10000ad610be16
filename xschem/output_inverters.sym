v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=latp dir=in}
L 4 -100 -20 -80 -20 {}
T {latp} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=latn dir=in}
L 4 -100 0 -80 0 {}
T {latn} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=t dir=out}
L 4 100 -20 80 -20 {}
T {t} 75 -26 0 1 0.15 0.15 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
L 4 -20 -60 -20 -40 {}
T {vdd} -17 -36 0 0 0.15 0.15 {}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
L 4 20 60 20 40 {}
T {vss} 23 26 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 15 0 0 0.2 0.2 {}
