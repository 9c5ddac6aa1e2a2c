v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -60 -10 60 -10 {}
L 4 60 -10 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -10 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VBPC dir=in}
L 4 -80 40 -60 40 {}
T {VBPC} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=FEED dir=inout}
L 4 -80 60 -60 60 {}
T {FEED} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=E dir=in}
L 4 -80 80 -60 80 {}
T {E} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=SUMP dir=inout}
L 4 -80 100 -60 100 {}
T {SUMP} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=SUMN dir=inout}
L 4 -80 120 -60 120 {}
T {SUMN} -55 114 0 0 0.2 0.2 {}
T {@symname} -50 140 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
