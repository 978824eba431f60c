v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 fingers
IREF, 12.5 uA a finger} -40 110 0 0 0.25 0.25 {}
T {69 fingers
8.625 x IREF} 190 110 0 0 0.25 0.25 {}
T {99 fingers
12.375 x IREF} 420 110 0 0 0.25 0.25 {}
T {221 fingers
27.625 x IREF} 650 110 0 0 0.25 0.25 {}
T {16 fingers
2 x IREF} 880 110 0 0 0.25 0.25 {}
T {20 fingers
2.5 x IREF} 1110 110 0 0 0.25 0.25 {}
T {32 fingers
4 x IREF} 1340 110 0 0 0.25 0.25 {}
T {5/1 um fingers everywhere, ratios set by ng
ob1 to ob3 feed two replica emitters, an eighth of 7, 10 and 22 mA, trimmed at typical
oc1 to oc3 feed the Vbe multipliers: stage 3 gets the most, as its Q2 base current is largest} 0 -250 0 0 0.3 0.3 {}
T {Wide fingers keep the overdrive low, so oc1 to oc3 stay within 2% with 0.4 V across them at slow_cold.
The instance format adds as, ad, ps and pd (0.34 um end and 0.38 um shared strips),
which the kit symbol leaves out.} 0 -220 0 0 0.25 0.25 {}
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
N 940 30 940 80 {lab=oc1}
N 870 0 900 0 {lab=iref}
N 1170 -80 1170 0 {lab=vcc}
N 1170 30 1170 80 {lab=oc2}
N 1100 0 1130 0 {lab=iref}
N 1400 -80 1400 0 {lab=vcc}
N 1400 30 1400 80 {lab=oc3}
N 1330 0 1360 0 {lab=iref}
N 20 -80 250 -80 {lab=vcc}
N 250 -80 480 -80 {lab=vcc}
N 480 -80 710 -80 {lab=vcc}
N 710 -80 940 -80 {lab=vcc}
N 940 -80 1170 -80 {lab=vcc}
N 1170 -80 1400 -80 {lab=vcc}
N -100 -80 20 -80 {lab=vcc}
C {devices/iopin.sym} -420 -330 0 1 {name=p1 lab=vcc}
C {devices/iopin.sym} -420 -300 0 1 {name=p2 lab=iref}
C {devices/iopin.sym} -420 -270 0 1 {name=p3 lab=ob1}
C {devices/iopin.sym} -420 -240 0 1 {name=p4 lab=ob2}
C {devices/iopin.sym} -420 -210 0 1 {name=p5 lab=ob3}
C {devices/iopin.sym} -420 -180 0 1 {name=p6 lab=oc1}
C {devices/iopin.sym} -420 -150 0 1 {name=p7 lab=oc2}
C {devices/iopin.sym} -420 -120 0 1 {name=p8 lab=oc3}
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
w=495u
ng=99
m=1
model=sg13_hv_pmos
spiceprefix=X
as=94.8p
ad=94.8p
ps=537.92u
pd=537.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 410 0 0 0 {name=l4 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 480 80 0 1 {name=l5 sig_type=std_logic lab=ob2}
C {sg13g2_pr/sg13_hv_pmos.sym} 690 0 0 0 {name=Mob3
l=1u
w=1105u
ng=221
m=1
model=sg13_hv_pmos
spiceprefix=X
as=210.7p
ad=210.7p
ps=1194.28u
pd=1194.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 710 80 0 1 {name=l7 sig_type=std_logic lab=ob3}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 0 0 0 {name=Moc1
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
C {devices/lab_pin.sym} 870 0 0 0 {name=l8 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 940 80 0 1 {name=l9 sig_type=std_logic lab=oc1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 0 0 0 {name=Moc2
l=1u
w=100u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
as=20.5p
ad=19p
ps=118.2u
pd=107.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1170 80 0 1 {name=l11 sig_type=std_logic lab=oc2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=Moc3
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
C {devices/lab_pin.sym} 1330 0 0 0 {name=l12 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1400 80 0 1 {name=l13 sig_type=std_logic lab=oc3}
C {devices/lab_pin.sym} 20 80 0 1 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l15 sig_type=std_logic lab=vcc}
