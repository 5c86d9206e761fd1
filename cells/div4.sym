v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 60 -60 60 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CK dir=in}
L 4 -80 0 -60 0 {}
T {CK} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RSTB dir=in}
L 4 -80 20 -60 20 {}
T {RSTB} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=CK4 dir=out}
L 4 80 0 60 0 {}
T {CK4} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
L 4 80 20 60 20 {}
T {VDD} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 80 40 60 40 {}
T {VSS} 55 34 0 1 0.2 0.2 {}
T {@symname} 0 -36 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 64 0 0 0.2 0.2 {hcenter=true}
