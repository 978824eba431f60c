v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
T {iin} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=iin dir=inout}
L 4 80 -20 100 -20 {}
T {bias} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=bias dir=inout}
L 4 80 0 100 0 {}
T {vss} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
L 4 80 20 100 20 {}
T {sub} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=sub dir=inout}
T {@symname} -75 45 0 0 0.25 0.25 {}
T {@name} -75 -60 0 0 0.25 0.25 {}
