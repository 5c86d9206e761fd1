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
L 4 -110 -70 110 -70 {}
L 4 -110 70 110 70 {}
L 4 -110 -70 -110 70 {}
L 4 110 -70 110 70 {}
L 4 -130 -50 -110 -50 {}
T {REF} -105 -56 0 0 0.2 0.2 {}
L 4 -130 -30 -110 -30 {}
T {FB} -105 -36 0 0 0.2 0.2 {}
L 4 -130 -10 -110 -10 {}
T {PH7} -105 -16 0 0 0.2 0.2 {}
L 4 -130 10 -110 10 {}
T {TAP9} -105 4 0 0 0.2 0.2 {}
L 4 -130 30 -110 30 {}
T {EN} -105 24 0 0 0.2 0.2 {}
L 4 110 -50 130 -50 {}
T {UP} 105 -56 0 1 0.2 0.2 {}
L 4 110 -30 130 -30 {}
T {UPB} 105 -36 0 1 0.2 0.2 {}
L 4 110 -10 130 -10 {}
T {DN} 105 -16 0 1 0.2 0.2 {}
L 4 110 10 130 10 {}
T {DNB} 105 4 0 1 0.2 0.2 {}
L 4 110 30 130 30 {}
T {LONG} 105 24 0 1 0.2 0.2 {}
L 4 110 50 130 50 {}
T {SHORT} 105 44 0 1 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {VDD} -10 -66 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {VSS} -10 54 0 0 0.2 0.2 {}
B 5 -132.5 -52.5 -127.5 -47.5 {name=REF dir=in}
B 5 -132.5 -32.5 -127.5 -27.5 {name=FB dir=in}
B 5 -132.5 -12.5 -127.5 -7.5 {name=PH7 dir=in}
B 5 -132.5 7.5 -127.5 12.5 {name=TAP9 dir=in}
B 5 -132.5 27.5 -127.5 32.5 {name=EN dir=in}
B 5 127.5 -52.5 132.5 -47.5 {name=UP dir=out}
B 5 127.5 -32.5 132.5 -27.5 {name=UPB dir=out}
B 5 127.5 -12.5 132.5 -7.5 {name=DN dir=out}
B 5 127.5 7.5 132.5 12.5 {name=DNB dir=out}
B 5 127.5 27.5 132.5 32.5 {name=LONG dir=out}
B 5 127.5 47.5 132.5 52.5 {name=SHORT dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 90 -90 0 0 0.2 0.2 {}
