v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dist_mirror.sch   IREF to eight lane outputs and ITEST} -1120 -600 0 0 0.4 0.4 {}
C {iopin.sym} -1120 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1120 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -40 -120 0 0 {name=p3 lab=IREF}
C {opin.sym} 1240 -100 0 0 {name=p4 lab=IOUT7}
C {opin.sym} 1480 -100 0 0 {name=p5 lab=IOUT6}
C {opin.sym} 1720 -100 0 0 {name=p6 lab=IOUT5}
C {opin.sym} 1960 -100 0 0 {name=p7 lab=IOUT4}
C {opin.sym} 2200 -100 0 0 {name=p8 lab=IOUT3}
C {opin.sym} 2440 -100 0 0 {name=p9 lab=IOUT2}
C {opin.sym} 2680 -100 0 0 {name=p10 lab=IOUT1}
C {opin.sym} 2920 -100 0 0 {name=p11 lab=IOUT0}
C {opin.sym} 3160 -100 0 0 {name=p12 lab=ITEST}
C {ipin.sym} -1120 -80 0 0 {name=p13 lab=HOLD}
N -1120 -440 3120 -440 {}
N -1120 300 3100 300 {}
T {NMOS input mirror} 40 -540 0 0 0.3 0.3 {}
N -40 -120 300 -120 {}
C {sg13g2_pr/rppd.sym} 180 -60 0 0 {name=R_SHIFT
model=rppd
spiceprefix=X
w=1e-6
l=20e-6
m=1
b=0
body=VSS}
N 180 -120 180 -90 {}
N 180 -30 180 -10 {}
T {20 sq, about 50 mV} 100 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 1 {name=MN_DIODE
model=sg13_lv_nmos
spiceprefix=X
w=16u
l=8u
ng=4
m=1
as=4.24p
ad=3.04p
ps=26.12u
pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 180 170 180 300 {}
N 180 140 140 140 {}
N 140 140 140 300 {}
T {128 um2, long L for ro} 120 180 0 1 0.2 0.2 {}
N 300 -120 300 20 {}
N 220 20 440 20 {}
N 180 -20 260 -20 {}
C {lab_wire.sym} 360 140 0 0 {name=l3 lab=NGATE}
N 260 -20 260 140 {}
N 220 140 440 140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 1 {name=MN_DIODE_CASCODE
model=sg13_lv_nmos
spiceprefix=X
w=64u
l=2u
ng=4
m=1
as=16.96p
ad=12.16p
ps=98.12u
pd=65.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 180 20 140 20 {}
C {lab_pin.sym} 140 20 0 0 {name=l1 lab=VSS}
N 180 50 180 110 {}
C {lab_wire.sym} 180 80 0 0 {name=l2 lab=NDIODE}
T {wide, IREF below 0.5 V} 100 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 140 0 0 {name=MN_MIRROR
model=sg13_lv_nmos
spiceprefix=X
w=16u
l=8u
ng=4
m=1
as=4.24p
ad=3.04p
ps=26.12u
pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 480 170 480 300 {}
N 480 140 520 140 {}
N 520 140 520 300 {}
T {copy of MN_DIODE, 1:1} 500 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 20 0 0 {name=MN_MIRROR_CASCODE
model=sg13_lv_nmos
spiceprefix=X
w=64u
l=2u
ng=4
m=1
as=16.96p
ad=12.16p
ps=98.12u
pd=65.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 480 20 520 20 {}
C {lab_pin.sym} 520 20 0 1 {name=l4 lab=VSS}
N 480 50 480 110 {}
C {lab_wire.sym} 480 80 0 0 {name=l5 lab=NMIRROR}
T {copy of
MN_DIODE_CASCODE} 560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 140 0 0 {name=MN_BIAS
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=8u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 140 0 0 {name=l10 lab=NGATE}
N 720 140 760 140 {}
N 800 170 800 300 {}
N 800 140 840 140 {}
N 840 140 840 300 {}
T {one finger, 2.5 uA} 900 160 0 0 0.2 0.2 {}
T {PMOS diode} 440 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -340 0 1 {name=MP_DIODE
model=sg13_lv_pmos
spiceprefix=X
w=16u
l=2u
ng=4
m=1
as=4.24p
ad=3.04p
ps=26.12u
pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 480 -370 480 -440 {}
N 480 -340 440 -340 {}
N 440 -340 440 -440 {}
N 480 -310 480 -250 {}
C {lab_wire.sym} 480 -280 0 0 {name=l6 lab=PDIODE}
T {half an output,
10 uA} 420 -400 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 1 {name=MP_DIODE_CASCODE
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=0.5u
ng=4
m=1
as=5.3p
ad=3.8p
ps=32.12u
pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 480 -220 440 -220 {}
N 440 -220 440 -340 {}
N 480 -190 480 -10 {}
T {half an output
cascode} 420 -170 0 1 0.2 0.2 {}
N 520 -340 560 -340 {}
N 560 -340 560 -120 {}
N 560 -120 480 -120 {}
C {lab_wire.sym} 560 -280 0 0 {name=l7 lab=PGATE}
T {Cascode bias} 740 -540 0 0 0.3 0.3 {}
N 520 -220 760 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -340 0 0 {name=MP_BIAS_TOP
model=sg13_lv_pmos
spiceprefix=X
w=1.2u
l=2u
ng=1
m=1
as=0.408p
ad=0.408p
ps=3.08u
pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 800 -370 800 -440 {}
N 800 -340 840 -340 {}
N 840 -340 840 -440 {}
N 800 -310 800 -250 {}
C {lab_wire.sym} 800 -280 0 0 {name=l8 lab=PBIAS}
N 760 -340 720 -340 {}
N 720 -340 720 -220 {}
T {sets output Vsd
near Vdsat} 900 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -220 0 0 {name=MP_BIAS_CASCODE
model=sg13_lv_pmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1
as=1.7p
ad=1.7p
ps=10.68u
pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 800 -220 840 -220 {}
N 840 -220 840 -340 {}
N 800 -190 800 110 {}
N 720 -220 720 -160 {}
N 720 -160 800 -160 {}
C {lab_wire.sym} 800 -80 0 0 {name=l9 lab=PCASCODE}
T {one cascode finger,
2.5 uA} 900 -200 0 0 0.2 0.2 {}
T {Outputs} 1140 -540 0 0 0.3 0.3 {}
T {The output devices are drawn one by one and in this order, because their order in the
netlist decides which mismatch draw each one takes for a given seed.} 1140 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -340 0 0 {name=MP_OUT7
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=2u
ng=8
m=1
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 -340 0 0 {name=l11 lab=PGATE}
N 1100 -340 1140 -340 {}
N 1180 -370 1180 -440 {}
N 1180 -340 1200 -340 {}
N 1200 -340 1200 -440 {}
N 1180 -310 1180 -250 {}
C {lab_wire.sym} 1180 -280 0 0 {name=l12 lab=MID7}
T {64 um2, 0.3% sigma} 1240 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -220 0 0 {name=MP_CASCODE7
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 -220 0 0 {name=l13 lab=PCASCODE}
N 1100 -220 1140 -220 {}
N 1180 -220 1200 -220 {}
N 1200 -220 1200 -340 {}
N 1180 -190 1180 -60 {}
N 1180 -100 1240 -100 {}
T {low Vdsat for
compliance} 1200 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -340 0 0 {name=MP_OUT6
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=2u
ng=8
m=1
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1340 -340 0 0 {name=l14 lab=PGATE}
N 1340 -340 1380 -340 {}
N 1420 -370 1420 -440 {}
N 1420 -340 1440 -340 {}
N 1440 -340 1440 -440 {}
N 1420 -310 1420 -250 {}
C {lab_wire.sym} 1420 -280 0 0 {name=l15 lab=MID6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -220 0 0 {name=MP_CASCODE6
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1340 -220 0 0 {name=l16 lab=PCASCODE}
N 1340 -220 1380 -220 {}
N 1420 -220 1440 -220 {}
N 1440 -220 1440 -340 {}
N 1420 -190 1420 -60 {}
N 1420 -100 1480 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -340 0 0 {name=MP_OUT5
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=2u
ng=8
m=1
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 -340 0 0 {name=l17 lab=PGATE}
N 1580 -340 1620 -340 {}
N 1660 -370 1660 -440 {}
N 1660 -340 1680 -340 {}
N 1680 -340 1680 -440 {}
N 1660 -310 1660 -250 {}
C {lab_wire.sym} 1660 -280 0 0 {name=l18 lab=MID5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -220 0 0 {name=MP_CASCODE5
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 -220 0 0 {name=l19 lab=PCASCODE}
N 1580 -220 1620 -220 {}
N 1660 -220 1680 -220 {}
N 1680 -220 1680 -340 {}
N 1660 -190 1660 -60 {}
N 1660 -100 1720 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -340 0 0 {name=MP_OUT4
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=2u
ng=8
m=1
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -340 0 0 {name=l20 lab=PGATE}
N 1820 -340 1860 -340 {}
N 1900 -370 1900 -440 {}
N 1900 -340 1920 -340 {}
N 1920 -340 1920 -440 {}
N 1900 -310 1900 -250 {}
C {lab_wire.sym} 1900 -280 0 0 {name=l21 lab=MID4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -220 0 0 {name=MP_CASCODE4
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -220 0 0 {name=l22 lab=PCASCODE}
N 1820 -220 1860 -220 {}
N 1900 -220 1920 -220 {}
N 1920 -220 1920 -340 {}
N 1900 -190 1900 -60 {}
N 1900 -100 1960 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -340 0 0 {name=MP_OUT3
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=2u
ng=8
m=1
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2060 -340 0 0 {name=l23 lab=PGATE}
N 2060 -340 2100 -340 {}
N 2140 -370 2140 -440 {}
N 2140 -340 2160 -340 {}
N 2160 -340 2160 -440 {}
N 2140 -310 2140 -250 {}
C {lab_wire.sym} 2140 -280 0 0 {name=l24 lab=MID3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -220 0 0 {name=MP_CASCODE3
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2060 -220 0 0 {name=l25 lab=PCASCODE}
N 2060 -220 2100 -220 {}
N 2140 -220 2160 -220 {}
N 2160 -220 2160 -340 {}
N 2140 -190 2140 -60 {}
N 2140 -100 2200 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -340 0 0 {name=MP_OUT2
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=2u
ng=8
m=1
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2300 -340 0 0 {name=l26 lab=PGATE}
N 2300 -340 2340 -340 {}
N 2380 -370 2380 -440 {}
N 2380 -340 2400 -340 {}
N 2400 -340 2400 -440 {}
N 2380 -310 2380 -250 {}
C {lab_wire.sym} 2380 -280 0 0 {name=l27 lab=MID2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -220 0 0 {name=MP_CASCODE2
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2300 -220 0 0 {name=l28 lab=PCASCODE}
N 2300 -220 2340 -220 {}
N 2380 -220 2400 -220 {}
N 2400 -220 2400 -340 {}
N 2380 -190 2380 -60 {}
N 2380 -100 2440 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -340 0 0 {name=MP_OUT1
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=2u
ng=8
m=1
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 -340 0 0 {name=l29 lab=PGATE}
N 2540 -340 2580 -340 {}
N 2620 -370 2620 -440 {}
N 2620 -340 2640 -340 {}
N 2640 -340 2640 -440 {}
N 2620 -310 2620 -250 {}
C {lab_wire.sym} 2620 -280 0 0 {name=l30 lab=MID1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -220 0 0 {name=MP_CASCODE1
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 -220 0 0 {name=l31 lab=PCASCODE}
N 2540 -220 2580 -220 {}
N 2620 -220 2640 -220 {}
N 2640 -220 2640 -340 {}
N 2620 -190 2620 -60 {}
N 2620 -100 2680 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -340 0 0 {name=MP_OUT0
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=2u
ng=8
m=1
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2780 -340 0 0 {name=l32 lab=PGATE}
N 2780 -340 2820 -340 {}
N 2860 -370 2860 -440 {}
N 2860 -340 2880 -340 {}
N 2880 -340 2880 -440 {}
N 2860 -310 2860 -250 {}
C {lab_wire.sym} 2860 -280 0 0 {name=l33 lab=MID0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -220 0 0 {name=MP_CASCODE0
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2780 -220 0 0 {name=l34 lab=PCASCODE}
N 2780 -220 2820 -220 {}
N 2860 -220 2880 -220 {}
N 2880 -220 2880 -340 {}
N 2860 -190 2860 -60 {}
N 2860 -100 2920 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -340 0 0 {name=MP_OUT_TEST
model=sg13_lv_pmos
spiceprefix=X
w=32u
l=2u
ng=8
m=1
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -340 0 0 {name=l35 lab=PGATE}
N 3020 -340 3060 -340 {}
N 3100 -370 3100 -440 {}
N 3100 -340 3120 -340 {}
N 3120 -340 3120 -440 {}
N 3100 -310 3100 -250 {}
C {lab_wire.sym} 3100 -280 0 0 {name=l36 lab=MID_TEST}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -220 0 0 {name=MP_CASCODE_TEST
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -220 0 0 {name=l37 lab=PCASCODE}
N 3020 -220 3060 -220 {}
N 3100 -220 3120 -220 {}
N 3120 -220 3120 -340 {}
N 3100 -190 3100 -60 {}
N 3100 -100 3160 -100 {}
C {sg13g2_pr/cap_cpara.sym} 60 -90 0 0 {name=C_IREF
model=cparasitic
spiceprefix=X
C=50f}
N 60 -60 60 300 {}
T {IREF route
estimate} 40 -50 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 -30 0 0 {name=C_IOUT7
model=cparasitic
spiceprefix=X
C=50f}
N 1180 0 1180 300 {}
T {route inside
the macro} 1200 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1420 -30 0 0 {name=C_IOUT6
model=cparasitic
spiceprefix=X
C=50f}
N 1420 0 1420 300 {}
C {sg13g2_pr/cap_cpara.sym} 1660 -30 0 0 {name=C_IOUT5
model=cparasitic
spiceprefix=X
C=50f}
N 1660 0 1660 300 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -30 0 0 {name=C_IOUT4
model=cparasitic
spiceprefix=X
C=50f}
N 1900 0 1900 300 {}
C {sg13g2_pr/cap_cpara.sym} 2140 -30 0 0 {name=C_IOUT3
model=cparasitic
spiceprefix=X
C=50f}
N 2140 0 2140 300 {}
C {sg13g2_pr/cap_cpara.sym} 2380 -30 0 0 {name=C_IOUT2
model=cparasitic
spiceprefix=X
C=50f}
N 2380 0 2380 300 {}
C {sg13g2_pr/cap_cpara.sym} 2620 -30 0 0 {name=C_IOUT1
model=cparasitic
spiceprefix=X
C=50f}
N 2620 0 2620 300 {}
C {sg13g2_pr/cap_cpara.sym} 2860 -30 0 0 {name=C_IOUT0
model=cparasitic
spiceprefix=X
C=50f}
N 2860 0 2860 300 {}
C {sg13g2_pr/cap_cpara.sym} 3100 -30 0 0 {name=C_ITEST
model=cparasitic
spiceprefix=X
C=50f}
N 3100 0 3100 300 {}
T {Hold release delay} -1040 -540 0 0 0.3 0.3 {}
N -1120 -80 -980 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -200 0 0 {name=MHD_P
model=sg13_lv_pmos
spiceprefix=X
w=0.3u
l=100u
ng=1
m=1
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -980 -200 -980 40 {}
N -940 -230 -940 -440 {}
N -940 -200 -900 -200 {}
N -900 -200 -900 -440 {}
N -940 -170 -940 10 {}
T {0.3/100: about 0.1 uA,
so the release waits
some 1.6 us} -890 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 40 0 0 {name=MHD_N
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
N -940 70 -940 300 {}
N -940 40 -900 40 {}
N -900 40 -900 300 {}
T {1/0.5: empties CHD in
a few ns, so HOLD
asserts at once} -890 90 0 0 0.2 0.2 {}
N -940 -80 -540 -80 {}
C {lab_wire.sym} -820 -80 0 0 {name=l39 lab=HN2}
C {sg13g2_pr/cap_cmim.sym} -720 -10 0 0 {name=CHD
model=cap_cmim
spiceprefix=X
w=12e-6
l=12e-6
m=1}
N -720 -80 -720 -40 {}
N -720 20 -720 300 {}
T {216 fF delay
capacitor} -700 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -200 0 0 {name=MHI_P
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
N -540 -200 -540 40 {}
N -500 -230 -500 -440 {}
N -500 -200 -460 -200 {}
N -460 -200 -460 -440 {}
N -500 -170 -500 10 {}
T {1/0.5: twice MHI_N, so
the trip point sits
near mid-supply} -450 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 40 0 0 {name=MHI_N
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -500 70 -500 300 {}
N -500 40 -460 40 {}
N -460 40 -460 300 {}
T {0.5/0.5: drives only
the MN_HOLD gate} -450 90 0 0 0.2 0.2 {}
N -500 -80 -340 -80 {}
C {lab_wire.sym} -400 -80 0 0 {name=l40 lab=HOLD_D}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -80 0 0 {name=MN_HOLD
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.5u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -300 -50 -300 300 {}
N -300 -80 -260 -80 {}
N -260 -80 -260 300 {}
N -300 -110 -300 -160 {}
N -300 -160 -220 -160 {}
C {lab_pin.sym} -220 -160 0 1 {name=l38 lab=NGATE}
T {4/0.5: holds the input
mirror off while HOLD_D
is high} -250 0 0 0 0.2 0.2 {}
T {HOLD asserts MN_HOLD within a few ns through MHD_N. The release waits
while MHD_P charges CHD to the MHI trip point, 1.1 to 2.5 us over the
corners, supply and temperature, so the core loop has settled before
the outputs turn on.} -1120 360 0 0 0.2 0.2 {}
T {The lv NMOS output resistance is low even at L = 8 um, so the input mirror is cascoded. The cascode
gates sit on IREF and the mirror gates one resistor drop lower. The drop is kept near 50 mV because the
NMOS threshold falls to about 0.1 V at ff and 100 C, where a larger drop puts the reference cascode
into triode.} -40 360 0 0 0.2 0.2 {}
T {The bias top device is a starved copy of the output mirror, so its Vsd follows the output Vdsat
over process and temperature.} -40 450 0 0 0.2 0.2 {}
T {NMOS fingers are 4/8 um (four in the 10 uA reference and four in its 1:1 copy) with 16/2 um cascode
fingers. PMOS fingers are 4/2 um (eight per 20 uA output, four in the diode) with 5/0.5 um cascode
fingers. Every output is routed with 50 fF.} -40 500 0 0 0.2 0.2 {}
