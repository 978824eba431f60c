v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 fingers
IREF, 12.5 uA a finger} -40 110 0 0 0.25 0.25 {}
T {69 fingers
8.62 x IREF} 190 110 0 0 0.25 0.25 {}
T {160 fingers
20 x IREF} 420 110 0 0 0.25 0.25 {}
T {80 fingers
10 x IREF} 650 110 0 0 0.25 0.25 {}
T {80 fingers
10 x IREF} 880 110 0 0 0.25 0.25 {}
T {16 fingers
2 x IREF} 1110 110 0 0 0.25 0.25 {}
T {28 fingers
3.5 x IREF} 1340 110 0 0 0.25 0.25 {}
T {32 fingers
4 x IREF} 1570 110 0 0 0.25 0.25 {}
T {32 fingers
4 x IREF} 1800 110 0 0 0.25 0.25 {}
T {5/1 um fingers everywhere, ratios set by ng
ob1 to ob4 feed two replica emitters, an eighth of 7, 16, 8 and 8 mA
oc1 to oc4 feed the Vbe multipliers of the held bases} 0 -250 0 0 0.3 0.3 {}
T {Stages 3 and 4 are the output pair's halves, each with its own replica and held base.} 0 -220 0 0 0.25 0.25 {}
N 20 -80 20 0 {lab=vcc}
N 20 30 20 80 {lab=iref}
N -50 0 -20 0 {lab=iref}
N -50 0 -50 80 {lab=iref}
N -50 80 20 80 {lab=iref}
N 250 -80 250 0 {lab=vcc}
N 250 30 250 80 {lab=ob1}
N 180 0 210 0 {lab=iref}
N 480 -80 480 0 {lab=vcc}
N 480 30 480 80 {lab=ob2}
N 410 0 440 0 {lab=iref}
N 710 -80 710 0 {lab=vcc}
N 710 30 710 80 {lab=ob3}
N 640 0 670 0 {lab=iref}
N 940 -80 940 0 {lab=vcc}
N 940 30 940 80 {lab=ob4}
N 870 0 900 0 {lab=iref}
N 1170 -80 1170 0 {lab=vcc}
N 1170 30 1170 80 {lab=oc1}
N 1100 0 1130 0 {lab=iref}
N 1400 -80 1400 0 {lab=vcc}
N 1400 30 1400 80 {lab=oc2}
N 1330 0 1360 0 {lab=iref}
N 1630 -80 1630 0 {lab=vcc}
N 1630 30 1630 80 {lab=oc3}
N 1560 0 1590 0 {lab=iref}
N 1860 -80 1860 0 {lab=vcc}
N 1860 30 1860 80 {lab=oc4}
N 1790 0 1820 0 {lab=iref}
N 20 -80 250 -80 {lab=vcc}
N 250 -80 480 -80 {lab=vcc}
N 480 -80 710 -80 {lab=vcc}
N 710 -80 940 -80 {lab=vcc}
N 940 -80 1170 -80 {lab=vcc}
N 1170 -80 1400 -80 {lab=vcc}
N 1400 -80 1630 -80 {lab=vcc}
N 1630 -80 1860 -80 {lab=vcc}
N -100 -80 20 -80 {lab=vcc}
C {devices/iopin.sym} -420 -330 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} -420 -300 0 1 {name=p2 lab=iref}
C {devices/iopin.sym} -420 -270 0 1 {name=p3 lab=ob1}
C {devices/iopin.sym} -420 -240 0 1 {name=p4 lab=ob2}
C {devices/iopin.sym} -420 -210 0 1 {name=p5 lab=ob3}
C {devices/iopin.sym} -420 -180 0 1 {name=p6 lab=ob4}
C {devices/iopin.sym} -420 -150 0 1 {name=p7 lab=oc1}
C {devices/iopin.sym} -420 -120 0 1 {name=p8 lab=oc2}
C {devices/iopin.sym} -420 -90 0 1 {name=p9 lab=oc3}
C {devices/iopin.sym} -420 -60 0 1 {name=p10 lab=oc4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mref
l=1u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -50 0 0 0 {name=l1 sig_type=std_logic lab=iref}
C {sg13g2_pr/sg13_hv_pmos.sym} 230 0 0 0 {name=Mob1
l=1u
w=345u
ng=69
m=1
model=sg13_hv_pmos
spiceprefix=X
as=66.3p
ad=66.3p
ps=376.52u
pd=376.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 250 80 0 1 {name=l3 sig_type=std_logic lab=ob1}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=Mob2
l=1u
w=800u
ng=160
m=1
model=sg13_hv_pmos
spiceprefix=X
as=153.5p
ad=152p
ps=871.4u
pd=860.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 410 0 0 0 {name=l4 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 480 80 0 1 {name=l5 sig_type=std_logic lab=ob2}
C {sg13g2_pr/sg13_hv_pmos.sym} 690 0 0 0 {name=Mob3
l=1u
w=400u
ng=80
m=1
model=sg13_hv_pmos
spiceprefix=X
as=77.5p
ad=76p
ps=441u
pd=430.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 710 80 0 1 {name=l7 sig_type=std_logic lab=ob3}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 0 0 0 {name=Mob4
l=1u
w=400u
ng=80
m=1
model=sg13_hv_pmos
spiceprefix=X
as=77.5p
ad=76p
ps=441u
pd=430.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 870 0 0 0 {name=l8 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 940 80 0 1 {name=l9 sig_type=std_logic lab=ob4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 0 0 0 {name=Moc1
l=1u
w=80u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
as=16.7p
ad=15.2p
ps=96.68u
pd=86.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1170 80 0 1 {name=l11 sig_type=std_logic lab=oc1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=Moc2
l=1u
w=140u
ng=28
m=1
model=sg13_hv_pmos
spiceprefix=X
as=28.1p
ad=26.6p
ps=161.24u
pd=150.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l12 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1400 80 0 1 {name=l13 sig_type=std_logic lab=oc2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1610 0 0 0 {name=Moc3
l=1u
w=160u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
as=31.9p
ad=30.4p
ps=182.76u
pd=172.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1630 80 0 1 {name=l15 sig_type=std_logic lab=oc3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 0 0 0 {name=Moc4
l=1u
w=160u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
as=31.9p
ad=30.4p
ps=182.76u
pd=172.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1790 0 0 0 {name=l16 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1860 80 0 1 {name=l17 sig_type=std_logic lab=oc4}
C {devices/lab_pin.sym} 20 80 0 1 {name=l18 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l19 sig_type=std_logic lab=vcc}
