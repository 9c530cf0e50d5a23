v {xschem version=3.4.7 file_version=1.2}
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
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=o1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=o3 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {vdd} 5 -57 0 0 0.2 0.2 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {o1} -75 -26 0 0 0.2 0.2 {}
T {o3} -75 -6 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 -105 0 0 0.3 0.3 {}
T {@name} 80 -80 0 1 0.2 0.2 {}
