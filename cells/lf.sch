v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VCP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VCTRL}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=PRE}
C {ipin.sym} -400 -210 0 0 {name=p6 lab=B0}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=B1}
C {iopin.sym} -400 -150 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VSS}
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
T {precharge} 0 -220 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l12 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 40 0 0 1 {name=l13 sig_type=std_logic lab=preb}
T {drives the 40u ladder switch} 0 40 0 0 0.25 0.25 {}
T {copy of vwin's ladder at 40 times its current, tapped 24 to 31 mV above the acquire high trip, which is 1 to 5 mV under vwin's keep VHI trip} 0 -60 0 0 0.25 0.25 {}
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
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RU
w=20u
l=76u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -130 0 1 {name=l18 sig_type=std_logic lab=prefeed}
C {lab_pin.sym} 600 -70 0 1 {name=l54 sig_type=std_logic lab=vpreup}
T {Rtop at 40 times the width, 6u moved below the tap, split at the upper tap} 640 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RT
w=20u
l=15u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 0 1 {name=l55 sig_type=std_logic lab=vpreup}
C {lab_pin.sym} 600 30 0 1 {name=l19 sig_type=std_logic lab=vpre}
T {upper tap about 75 to 85 mV above vpre: bands 01 to 11 start inside T plus the blind time at ss_hot} 640 -10 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 380 200 0 0 {name=l25 sig_type=std_logic lab=low}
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
C {lab_pin.sym} 580 200 0 0 {name=l29 sig_type=std_logic lab=lowb}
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
T {upper tap switch and band decode} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=MN2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 410 0 1 {name=l56 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 380 440 0 0 {name=l57 sig_type=std_logic lab=high}
C {lab_pin.sym} 420 470 0 1 {name=l58 sig_type=std_logic lab=vpreup}
C {lab_pin.sym} 420 440 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=MP2
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 410 0 1 {name=l60 sig_type=std_logic lab=vpreup}
C {lab_pin.sym} 580 440 0 0 {name=l61 sig_type=std_logic lab=highb}
C {lab_pin.sym} 620 470 0 1 {name=l62 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 620 440 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {same gate as MN1 and MP1} 460 380 0 0 0.25 0.25 {}
T {Bands 01 to 11 start from the upper tap. From vpre their lines at ss_hot can start over one period plus the detector's blind time and settle at 2T.} 0 520 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 660 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 640 0 0 {name=l64 sig_type=std_logic lab=B0}
C {lab_pin.sym} -60 680 0 0 {name=l65 sig_type=std_logic lab=B1}
C {lab_pin.sym} 60 660 0 1 {name=l66 sig_type=std_logic lab=b00}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 660 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 660 0 0 {name=l67 sig_type=std_logic lab=b00}
C {lab_pin.sym} 240 660 0 1 {name=l68 sig_type=std_logic lab=slow}
T {smallest cells: the gates settle in well under a CK4 cycle of PRE} 300 640 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 800 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 780 0 0 {name=l69 sig_type=std_logic lab=PRE}
C {lab_pin.sym} -60 820 0 0 {name=l70 sig_type=std_logic lab=b00}
C {lab_pin.sym} 60 800 0 1 {name=l71 sig_type=std_logic lab=lowb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 800 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 800 0 0 {name=l72 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 240 800 0 1 {name=l73 sig_type=std_logic lab=low}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 800 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 780 0 0 {name=l74 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 340 820 0 0 {name=l75 sig_type=std_logic lab=slow}
C {lab_pin.sym} 460 800 0 1 {name=l76 sig_type=std_logic lab=highb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 800 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 800 0 0 {name=l77 sig_type=std_logic lab=highb}
C {lab_pin.sym} 640 800 0 1 {name=l78 sig_type=std_logic lab=high}
