v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
T {@symname} -60 150 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RANGE dir=in}
L 4 -100 40 -80 40 {}
T {RANGE} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SUMP dir=inout}
L 4 -100 60 -80 60 {}
T {SUMP} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=SUMN dir=inout}
L 4 -100 80 -80 80 {}
T {SUMN} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=OUTP dir=inout}
L 4 -100 100 -80 100 {}
T {OUTP} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=OUTN dir=inout}
L 4 -100 120 -80 120 {}
T {OUTN} -75 114 0 0 0.2 0.2 {}
