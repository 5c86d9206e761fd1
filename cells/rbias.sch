v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=VCTRL}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=VBN}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=VBP}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=R1
w=2e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -200 -30 2 0 {name=l1 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} -200 30 2 0 {name=l2 sig_type=std_logic lab=VBN}
T {about 100 ohm into the line gates, a pole in the GHz range} -140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MD
l=0.5u
w=18u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 -70 2 0 {name=l4 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 -130 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -100 2 0 {name=l6 sig_type=std_logic lab=VDD}
T {diode copy of the cell PMOS starver} 260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MR
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 100 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 70 2 0 {name=l8 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 130 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {copy of the cell NMOS starver} 260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MI
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 100 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 620 70 2 0 {name=l12 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 620 130 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 100 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {one cell starving current to the pump diode} 660 90 0 0 0.2 0.2 {}
