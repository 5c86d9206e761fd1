v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -30 110 -30 {}
L 4 -110 30 110 30 {}
L 4 -110 -30 -110 30 {}
L 4 110 -30 110 30 {}
L 4 -130 -10 -110 -10 {}
T {VCTRL} -105 -16 0 0 0.2 0.2 {}
L 4 -130 10 -110 10 {}
T {CK} -105 4 0 0 0.2 0.2 {}
L 4 110 -10 130 -10 {}
T {VLO} 105 -16 0 1 0.2 0.2 {}
L 4 110 10 130 10 {}
T {VHI} 105 4 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
T {VDD} -10 -26 0 0 0.2 0.2 {}
L 4 0 30 0 50 {}
T {VSS} -10 14 0 0 0.2 0.2 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=VCTRL dir=in}
B 5 -132.5 7.5 -127.5 12.5 {name=CK dir=in}
B 5 127.5 -12.5 132.5 -7.5 {name=VLO dir=out}
B 5 127.5 7.5 132.5 12.5 {name=VHI dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 90 -50 0 0 0.2 0.2 {}
