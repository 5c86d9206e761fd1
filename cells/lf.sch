v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VCP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VCTRL}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=PRE}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
T {loop filter} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1
model=cap_cmim
w=31u
l=31u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l6 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 0 -270 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {C1 31u square, about 1.45 pF: sets beta with C2} 40 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R2
w=2u
l=2.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -330 0 1 {name=l8 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 400 -270 0 1 {name=l9 sig_type=std_logic lab=VCTRL}
T {R2 about 350 ohm: R2 (C2 + line) near 0.2 ns} 440 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C2
model=cap_cmim
w=13u
l=13u
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l10 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 800 -270 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {C2 13u square, about 0.25 pF} 840 -310 0 0 0.25 0.25 {}
T {precharge} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l12 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 40 0 0 1 {name=l13 sig_type=std_logic lab=preb}
T {drives 56u of switch gates} 0 40 0 0 0.25 0.25 {}
T {copy of vwin's ladder at 40 times its current, tapped 8 to 15 mV above its VHI reference} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPS
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=preb}
C {lab_pin.sym} 420 30 0 1 {name=l16 sig_type=std_logic lab=prefeed}
C {lab_pin.sym} 420 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {ladder off once released; its drop is taken into the tap} 460 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RU
w=20u
l=91u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 0 1 {name=l18 sig_type=std_logic lab=prefeed}
C {lab_pin.sym} 600 30 0 1 {name=l19 sig_type=std_logic lab=vpre}
T {Rtop at 40 times the width, 6u moved below the tap} 640 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RD
w=20u
l=88u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -30 0 1 {name=l40 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 800 30 0 1 {name=l41 sig_type=std_logic lab=vgsd}
T {Ra + Rb at 40 times the width} 840 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MND
l=0.5u
w=400u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l20 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} 1020 30 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {vwin's replica diode at 40 times the width, same current density} 1060 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l24 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 380 200 0 0 {name=l25 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 420 230 0 1 {name=l26 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 420 200 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP1
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l28 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 580 200 0 0 {name=l29 sig_type=std_logic lab=preb}
C {lab_pin.sym} 620 230 0 1 {name=l30 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 620 200 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {gate to C1 only: VCTRL follows through R2 and C2 sees no switch charge} 460 140 0 0 0.25 0.25 {}
T {wire loads} 1200 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l50 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1200 -270 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {pump to C1} 1240 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l52 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1500 -270 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {line entry} 1540 -310 0 0 0.25 0.25 {}
