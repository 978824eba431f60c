v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
L 4 -100 -10 -80 -10 {}
T {iin} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=iin dir=inout}
L 4 80 -10 100 -10 {}
T {cas} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=cas dir=inout}
L 4 80 10 100 10 {}
T {gnd} 75 4 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=gnd dir=inout}
T {@symname} -75 35 0 0 0.25 0.25 {}
T {@name} -75 -50 0 0 0.25 0.25 {}
