v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error_amp.sch   two-stage Miller op-amp of the bandgap loop} -320 -600 0 0 0.4 0.4 {}
C {iopin.sym} -320 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -320 160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -200 0 0 {name=p4 lab=INN}
C {opin.sym} 1440 -100 0 0 {name=p5 lab=OUT}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=PULL_N}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=HOLD}
N -320 -440 1320 -440 {}
N -320 160 1320 160 {}
T {Bias} -200 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -160 -300 0 0 {name=RB
model=rhigh
spiceprefix=X
w=0.5e-6
l=82.5e-6
m=1
b=0
body=VSS}
N -160 -330 -160 -440 {}
N -160 -270 -160 30 {}
T {270 kOhm,
about 3.7 uA at tt} -180 -230 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 60 0 1 {name=MB
model=sg13_lv_nmos
spiceprefix=X
w=40u
l=4u
ng=20
m=1
as=8.2p
ad=7.6p
ps=52.2u
pd=47.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -120 60 -120 0 {}
N -160 90 -160 160 {}
N -160 60 -200 60 {}
N -200 60 -200 160 {}
T {20 bias units of 2/4} -100 80 0 0 0.2 0.2 {}
N -160 0 200 0 {}
C {lab_wire.sym} 60 0 0 0 {name=l1 lab=NB}
N 200 0 200 60 {}
N 200 60 300 60 {}
T {Input stage} 200 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=M5
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=4u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 340 30 340 -80 {}
N 340 90 340 160 {}
N 340 60 380 60 {}
N 380 60 380 160 {}
T {one bias unit,
0.2 uA tail} 400 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -160 0 1 {name=M1
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1
as=6.8p
ad=3.8p
ps=41.36u
pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -160 0 1 {name=l2 lab=INP}
N 480 -160 520 -160 {}
N 440 -130 440 -80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -160 0 0 {name=M2
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=10u
ng=2
m=1
as=6.8p
ad=3.8p
ps=41.36u
pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 160 -160 0 0 {name=l3 lab=INN}
N 160 -160 200 -160 {}
N 240 -130 240 -80 {}
N 240 -160 440 -160 {}
C {lab_wire.sym} 360 -160 0 0 {name=l4 lab=VSS}
N 240 -80 440 -80 {}
C {lab_wire.sym} 300 -80 0 0 {name=l5 lab=TAIL}
T {200 um2 each,
0.39 mV pair
offset sigma} 200 -130 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -360 0 1 {name=M3
model=sg13_lv_pmos
spiceprefix=X
w=4.5u
l=40u
ng=2
m=1
as=1.53p
ad=0.855p
ps=10.36u
pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 -390 240 -440 {}
N 240 -360 200 -360 {}
N 200 -360 200 -440 {}
N 240 -330 240 -190 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -360 0 0 {name=M4
model=sg13_lv_pmos
spiceprefix=X
w=4.5u
l=40u
ng=2
m=1
as=1.53p
ad=0.855p
ps=10.36u
pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 440 -390 440 -440 {}
N 440 -360 480 -360 {}
N 480 -360 480 -440 {}
N 440 -330 440 -190 {}
N 280 -360 400 -360 {}
N 340 -360 340 -280 {}
N 340 -280 240 -280 {}
C {lab_wire.sym} 240 -230 0 0 {name=l6 lab=D2}
C {lab_wire.sym} 440 -230 0 0 {name=l7 lab=D1}
T {180 um2, gm near
0.4 of the pair's} 180 -310 0 1 0.2 0.2 {}
T {Hold switches} 640 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -160 2 1 {name=MSP
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 -160 0 0 {name=l8 lab=PULL_N}
N 880 -160 940 -160 {}
N 980 -280 980 -190 {}
N 980 -130 980 -40 {}
N 980 -160 1020 -160 {}
C {lab_pin.sym} 1020 -160 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=MSN
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.5u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 -160 0 0 {name=l10 lab=HOLD}
N 640 -160 680 -160 {}
N 720 -280 720 -190 {}
N 720 -130 720 -40 {}
N 720 -160 760 -160 {}
C {lab_pin.sym} 760 -160 0 1 {name=l11 lab=VSS}
T {MSN joins D1 to OUT while HOLD
is high, MSP while PULL_N is low} 700 0 0 0 0.2 0.2 {}
T {Output stage} 1120 -540 0 0 0.3 0.3 {}
N 440 -280 1240 -280 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -280 0 0 {name=M6
model=sg13_lv_pmos
spiceprefix=X
w=54u
l=4u
ng=6
m=1
as=12.96p
ad=10.26p
ps=74.88u
pd=56.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1280 -310 1280 -440 {}
N 1280 -280 1320 -280 {}
N 1320 -280 1320 -440 {}
N 1280 -250 1280 30 {}
T {as a diode on the M7
sink, OUT sits 0.49 V
below VDD at tt} 1340 -330 0 0 0.2 0.2 {}
N 720 -40 1280 -40 {}
N 1280 -100 1440 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 60 0 0 {name=M7
model=sg13_lv_nmos
spiceprefix=X
w=120u
l=4u
ng=60
m=1
as=23.4p
ad=22.8p
ps=147.4u
pd=142.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 60 0 0 {name=l12 lab=NB}
N 1200 60 1240 60 {}
N 1280 90 1280 160 {}
N 1280 60 1320 60 {}
N 1320 60 1320 160 {}
T {60 bias units,
14 uA sink} 1340 105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 -220 0 0 {name=RZ
model=rppd
spiceprefix=X
w=1e-6
l=380e-6
m=1
b=0
body=VSS}
N 1120 -280 1120 -250 {}
N 1120 -190 1120 -150 {}
C {lab_wire.sym} 1120 -170 0 0 {name=l13 lab=NZ}
T {100 kOhm,
nulling resistor} 1100 -250 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 -120 0 0 {name=CC[2:0]
model=cap_cmim
spiceprefix=X
w=26.8e-6
l=26.8e-6
m=1}
N 1120 -90 1120 -40 {}
T {3 x 1.08 pF} 1100 -90 0 1 0.2 0.2 {}
T {The bias has its own rhigh branch. A copy of VG would raise the M7 sink
as VG falls, so OUT would be regenerative inside the loop band.} -320 220 0 0 0.2 0.2 {}
T {The pair is undegenerated and runs in weak inversion on one bias unit.
Its area sets the offset. The long PMOS loads add their own mismatch
scaled by gm3/gm1, which L = 40 um keeps near 0.4.} -320 280 0 0 0.2 0.2 {}
T {MSP and MSN join D1 to OUT while the start-up pulls VG down (PULL_N low)
and while the core's p1 is in triode (HOLD high). M6 then carries the M7
sink as a diode, the same current as in regulation, so D1 waits at its
regulated level. VG sits at the output stage's own level, close to its
regulated value, and CC stays near its final voltage, so the loop resumes
without slewing D1 through CC.} 520 220 0 0 0.2 0.2 {}
T {The kit's MIM is at most 30 um on a side,
so CC is three equal plates.} 1120 220 0 0 0.2 0.2 {}
