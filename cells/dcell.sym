v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
L 4 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=out}
L 4 100 0 80 0 {}
T {OUTP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
L 4 100 20 80 20 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBN dir=in}
L 4 -100 40 -80 40 {}
T {VBN} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBP dir=in}
L 4 -100 60 -80 60 {}
T {VBP} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=B0 dir=in}
L 4 -100 80 -80 80 {}
T {B0} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=B1 dir=in}
L 4 -100 100 -80 100 {}
T {B1} -75 94 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
L 4 100 40 80 40 {}
T {VDD} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
L 4 100 60 80 60 {}
T {VSS} 75 54 0 1 0.2 0.2 {}
T {@symname} 0 -36 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 124 0 0 0.2 0.2 {hcenter=true}
