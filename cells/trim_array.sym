v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {trim_array.sym   6-bit binary PMOS trim of the reference current} -60 -110.0 0 0 0.2 0.2 {}
B 4 -60 -80.0 60 80.0 {}
T {@symname} -40 -95.0 0 0 0.25 0.25 {}
B 5 77.5 -62.5 82.5 -57.5 {name=VDD dir=inout}
L 4 80 -60.0 60 -60.0 {}
T {VDD} 55 -66.0 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VSS dir=inout}
L 4 80 -40.0 60 -40.0 {}
T {VSS} 55 -46.0 0 1 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VG dir=in}
L 4 -80 -60.0 -60 -60.0 {}
T {VG} -55 -66.0 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=TRIM5 dir=in}
L 4 -80 -40.0 -60 -40.0 {}
T {TRIM5} -55 -46.0 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TRIM4 dir=in}
L 4 -80 -20.0 -60 -20.0 {}
T {TRIM4} -55 -26.0 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRIM3 dir=in}
L 4 -80 0.0 -60 0.0 {}
T {TRIM3} -55 -6.0 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM2 dir=in}
L 4 -80 20.0 -60 20.0 {}
T {TRIM2} -55 14.0 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=TRIM1 dir=in}
L 4 -80 40.0 -60 40.0 {}
T {TRIM1} -55 34.0 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TRIM0 dir=in}
L 4 -80 60.0 -60 60.0 {}
T {TRIM0} -55 54.0 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IREF dir=out}
L 4 80 -20.0 60 -20.0 {}
T {IREF} 55 -26.0 0 1 0.2 0.2 {}
