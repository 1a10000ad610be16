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
B 5 -102.5 -2.5 -97.5 2.5 {name=a dir=inout}
L 4 -100 0 -80 0 {}
T {a} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=b dir=inout}
L 4 100 0 80 0 {}
T {b} 75 -6 0 1 0.15 0.15 {}
T {@symname} -30 -25 0 0 0.2 0.2 {}
T {@name} -30 15 0 0 0.2 0.2 {}
