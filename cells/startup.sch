v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup.sch   bandgap start-up released by replica diode conduction} -160 -480 0 0 0.4 0.4 {}
C {iopin.sym} -160 -340 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 260 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1000 -180 0 0 {name=p3 lab=VG}
N -160 -340 680 -340 {}
N -160 260 940 260 {}
T {Copy and replica leg} -40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MC
model=sg13_lv_pmos
spiceprefix=X
w=6u
l=10u
ng=6
m=1
as=1.44p
ad=1.14p
ps=10.88u
pd=8.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -60 -240 0 0 {name=l1 lab=VG}
N -60 -240 -20 -240 {}
N 20 -270 20 -340 {}
N 20 -240 80 -240 {}
N 80 -240 80 -340 {}
N 20 -210 20 -50 {}
T {6 trim units, 1/16 of p1} -40 -190 0 1 0.2 0.2 {}
N 20 -120 220 -120 {}
C {lab_wire.sym} 120 -120 0 0 {name=l8 lab=X}
C {sg13g2_pr/rhigh.sym} 160 110 0 0 {name=RR[6:0]
model=rhigh
spiceprefix=X
w=0.5e-6
l=140e-6
m=1
b=0
body=VSS}
C {lab_pin.sym} 160 80 0 0 {name=l2 lab=X,NR_[1..6]}
C {lab_pin.sym} 160 140 0 0 {name=l3 lab=NR_[1..6],VSS}
T {7 x 140 um, about 20 x R1, rhigh} 180 160 0 0 0.2 0.2 {}
T {The replica resistor is rhigh, not rppd. Its negative TC
cancels the rise of the PTAT share with temperature, which
would otherwise move the release far apart between -20 and
100 C. Its length sets the release: S falls and MK lets go
at 0.43 to 0.67 of the regulated current over all corners,
sigma 0.033 over mismatch. At 7 x 100 um the release reached
0.91 at fast_hot and -20 C, and a die 5% low in current held
MK half on at -20 C. QD and QS run with self-heating off
(selft=0), as the diodes of the core do.} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -20 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
N -20 -20 -20 -80 {}
N -20 -80 20 -80 {}
N 20 10 20 260 {}
N 20 -20 60 -20 {}
N 60 -20 60 10 {}
N 60 10 20 10 {}
T {replica diode,
one npn13G2} -40 20 0 1 0.2 0.2 {}
T {Hold node} 260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 280 -20 0 0 {name=QS
model=npn13G2
spiceprefix=X
Nx=1
selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
N 220 -120 220 -20 {}
N 220 -20 260 -20 {}
N 300 10 300 260 {}
N 300 -20 340 -20 {}
N 340 -20 340 10 {}
N 340 10 300 10 {}
T {senses the replica
diode current} 360 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -240 0 0 {name=MU
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=10u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -240 0 0 {name=l4 lab=VG}
N 220 -240 260 -240 {}
N 300 -270 300 -340 {}
N 300 -240 360 -240 {}
N 360 -240 360 -340 {}
N 300 -210 300 -50 {}
T {one trim unit, release
at 1/6 of the copy} 260 -310 0 0 0.2 0.2 {}
N 300 -100 680 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -240 0 0 {name=MW_0
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=200u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 -240 0 0 {name=l5 lab=VSS}
N 400 -240 440 -240 {}
N 480 -270 480 -340 {}
N 480 -240 540 -240 {}
N 540 -240 540 -340 {}
N 480 -210 480 -190 {}
T {always on, some 10 nA,
half of 0.3/400} 560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -160 0 0 {name=MW_1
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=200u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 -160 0 0 {name=l6 lab=VSS}
N 400 -160 440 -160 {}
N 480 -160 520 -160 {}
N 520 -160 520 -200 {}
N 520 -200 480 -200 {}
C {lab_wire.sym} 510 -200 0 0 {name=l9 lab=W}
N 480 -130 480 -100 {}
T {second half,
body on its source} 560 -180 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 -100 0 0 {name=l7 lab=S}
C {sg13g2_pr/cap_cmim.sym} 680 -280 0 0 {name=CS
model=cap_cmim
spiceprefix=X
w=10e-6
l=10e-6
m=1}
N 680 -310 680 -340 {}
N 680 -250 680 -100 {}
T {150 fF, S follows
a 10 us ramp} 700 -220 0 0 0.2 0.2 {}
T {S is held high in the zero state. CS lifts S
with a fast supply ramp, which the always-on
hold alone charges too slowly. The hold is
0.3/400 drawn as two 0.3/200 halves in series,
the second in its own well, so that the pair
behaves as one long device. Narrower fingers
break the kit generator's metal rules, and
400 um does not fit the core width.} 400 320 0 0 0.2 0.2 {}
T {Pull-down} 800 -420 0 0 0.3 0.3 {}
N 680 -100 840 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -100 0 0 {name=MK
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 880 -130 880 -180 {}
N 880 -180 1000 -180 {}
N 880 -70 880 260 {}
N 880 -100 940 -100 {}
N 940 -100 940 260 {}
T {pulls VG down
while S is high} 900 -40 0 0 0.2 0.2 {}
