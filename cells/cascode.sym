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
T {b} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=b dir=inout}
L 4 80 -20 100 -20 {}
T {c} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=c dir=inout}
L 4 -100 0 -80 0 {}
T {cas} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=cas dir=inout}
L 4 80 0 100 0 {}
T {vss} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
L 4 80 20 100 20 {}
T {sub} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=sub dir=inout}
T {@symname} -75 45 0 0 0.25 0.25 {}
T {@name} -75 -60 0 0 0.25 0.25 {}
