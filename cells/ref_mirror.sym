v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -100 -50 -80 -50 {}
T {vcc} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vcc dir=inout}
L 4 -100 -30 -80 -30 {}
T {iref} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=iref dir=inout}
L 4 80 -50 100 -50 {}
T {ob1} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=ob1 dir=inout}
L 4 80 -30 100 -30 {}
T {ob2} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ob2 dir=inout}
L 4 80 -10 100 -10 {}
T {ob3} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ob3 dir=inout}
L 4 80 10 100 10 {}
T {oc1} 75 4 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=oc1 dir=inout}
L 4 80 30 100 30 {}
T {oc2} 75 24 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=oc2 dir=inout}
L 4 80 50 100 50 {}
T {oc3} 75 44 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=oc3 dir=inout}
T {@symname} -75 75 0 0 0.25 0.25 {}
T {@name} -75 -90 0 0 0.25 0.25 {}
