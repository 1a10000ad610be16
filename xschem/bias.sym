v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=pd dir=in}
L 4 -100 -100 -80 -100 {}
T {pd} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=inout}
L 4 -100 0 -80 0 {}
T {vref} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=vbn dir=out}
L 4 100 -100 80 -100 {}
T {vbn} 75 -106 0 1 0.15 0.15 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=vdd dir=inout}
L 4 -20 -140 -20 -120 {}
T {vdd} -17 -116 0 0 0.15 0.15 {}
B 5 17.5 137.5 22.5 142.5 {name=vss dir=inout}
L 4 20 140 20 120 {}
T {vss} 23 106 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 95 0 0 0.2 0.2 {}
