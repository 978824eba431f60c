v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 -100 -120 -80 -120 {}
T {vcc} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vcc dir=inout}
L 4 -100 -100 -80 -100 {}
T {iref} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=iref dir=inout}
L 4 80 -120 100 -120 {}
T {ob1} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ob1 dir=inout}
L 4 80 -100 100 -100 {}
T {ob2} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=ob2 dir=inout}
L 4 80 -80 100 -80 {}
T {ob3} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ob3 dir=inout}
L 4 80 -60 100 -60 {}
T {ob4} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ob4 dir=inout}
L 4 80 -40 100 -40 {}
T {oc1} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=oc1 dir=inout}
L 4 80 -20 100 -20 {}
T {oc2} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=oc2 dir=inout}
L 4 80 0 100 0 {}
T {oc3} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=oc3 dir=inout}
L 4 80 20 100 20 {}
T {oc4} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=oc4 dir=inout}
T {@symname} -75 145 0 0 0.25 0.25 {}
T {@name} -75 -160 0 0 0.25 0.25 {}
