v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 80 -80 80 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCP dir=inout}
L 4 -100 0 -80 0 {}
T {VCP} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCTRL dir=inout}
L 4 80 0 100 0 {}
T {VCTRL} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PRE dir=in}
L 4 -100 20 -80 20 {}
T {PRE} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=B0 dir=in}
L 4 -100 40 -80 40 {}
T {B0} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=B1 dir=in}
L 4 -100 60 -80 60 {}
T {B1} -75 54 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
L 4 80 20 100 20 {}
T {VDD} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 80 40 100 40 {}
T {VSS} 75 34 0 1 0.2 0.2 {}
T {@symname} -30 85 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
