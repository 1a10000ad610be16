v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d dir=in}
L 4 -100 -40 -80 -40 {}
T {d} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
L 4 -100 -20 -80 -20 {}
T {clk} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
L 4 -100 0 -80 0 {}
T {pd} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=q dir=out}
L 4 100 -40 80 -40 {}
T {q} 75 -46 0 1 0.15 0.15 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
L 4 -20 -80 -20 -60 {}
T {vdd} -17 -56 0 0 0.15 0.15 {}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
L 4 20 80 20 60 {}
T {vss} 23 46 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 35 0 0 0.2 0.2 {}
