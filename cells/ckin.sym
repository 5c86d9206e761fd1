v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 100 -60 100 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CKIN dir=in}
L 4 -80 0 -60 0 {}
T {CKIN} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=INP dir=out}
L 4 80 0 60 0 {}
T {INP} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=INN dir=out}
L 4 80 20 60 20 {}
T {INN} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=CK dir=out}
L 4 80 40 60 40 {}
T {CK} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
L 4 80 60 60 60 {}
T {VDD} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
L 4 80 80 60 80 {}
T {VSS} 55 74 0 1 0.2 0.2 {}
T {@symname} 0 -36 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 104 0 0 0.2 0.2 {hcenter=true}
