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
B 5 -102.5 -22.5 -97.5 -17.5 {name=wl dir=in}
L 4 -100 -20 -80 -20 {}
T {wl} -75 -26 0 0 0.15 0.15 {}
B 5 -22.5 57.5 -17.5 62.5 {name=bl dir=inout}
L 4 -20 60 -20 40 {}
T {bl} -17 26 0 0 0.15 0.15 {}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
L 4 20 60 20 40 {}
T {vss} 23 26 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 15 0 0 0.2 0.2 {}
