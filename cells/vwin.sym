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
L 4 -110 -40 110 -40 {}
L 4 -110 40 110 40 {}
L 4 -110 -40 -110 40 {}
L 4 110 -40 110 40 {}
L 4 -130 -20 -110 -20 {}
T {VCTRL} -105 -26 0 0 0.2 0.2 {}
L 4 -130 0 -110 0 {}
T {CK} -105 -6 0 0 0.2 0.2 {}
L 4 -130 20 -110 20 {}
T {ACQ} -105 14 0 0 0.2 0.2 {}
L 4 110 -10 130 -10 {}
T {VLO} 105 -16 0 1 0.2 0.2 {}
L 4 110 10 130 10 {}
T {VHI} 105 4 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {VDD} -10 -36 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
T {VSS} -10 24 0 0 0.2 0.2 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=VCTRL dir=in}
B 5 -132.5 -2.5 -127.5 2.5 {name=CK dir=in}
B 5 -132.5 17.5 -127.5 22.5 {name=ACQ dir=in}
B 5 127.5 -12.5 132.5 -7.5 {name=VLO dir=out}
B 5 127.5 7.5 132.5 12.5 {name=VHI dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 90 -60 0 0 0.2 0.2 {}
