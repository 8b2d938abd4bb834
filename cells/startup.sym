v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {startup.sym   bandgap start-up with replica release and triode hold} -60 -90.0 0 0 0.2 0.2 {}
B 4 -60 -60.0 60 60.0 {}
T {@symname} -40 -75.0 0 0 0.25 0.25 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
L 4 80 -40.0 60 -40.0 {}
T {VDD} 55 -46.0 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VSS dir=inout}
L 4 80 -20.0 60 -20.0 {}
T {VSS} 55 -26.0 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VG dir=inout}
L 4 80 0.0 60 0.0 {}
T {VG} 55 -6.0 0 1 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VA dir=in}
L 4 -80 -40.0 -60 -40.0 {}
T {VA} -55 -46.0 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=PULL_N dir=out}
L 4 80 20.0 60 20.0 {}
T {PULL_N} 55 14.0 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=HOLD dir=out}
L 4 80 40.0 60 40.0 {}
T {HOLD} 55 34.0 0 1 0.2 0.2 {}
