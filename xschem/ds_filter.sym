v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
T {@symname} -60 110 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {VSS} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INP dir=inout}
L 4 -100 20 -80 20 {}
T {INP} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=inout}
L 4 -100 40 -80 40 {}
T {INN} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=OUTP dir=inout}
L 4 -100 60 -80 60 {}
T {OUTP} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=OUTN dir=inout}
L 4 -100 80 -80 80 {}
T {OUTN} -75 74 0 0 0.2 0.2 {}
