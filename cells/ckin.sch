v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ckin: clock entry, single-ended to pseudo-differential} -40 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l1 sig_type=std_logic lab=CKIN}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -90 2 0 {name=l3 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 20 -120 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=CKIN}
C {devices/lab_pin.sym} 20 30 2 0 {name=l6 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 20 90 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {W 2/4u: input stage, sharp 50 ps edge} -20 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MP2
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l9 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 320 -150 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -90 2 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 -120 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 60 0 0 {name=l13 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 320 30 2 0 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 90 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 60 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {W 2/4u: drives both phase paths and CK} 280 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=MP3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 -150 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -90 2 0 {name=l19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -120 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 60 0 0 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 30 2 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 90 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 60 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {W 0.6/1.2u: INP path, matched by the TG} 580 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MP4
l=0.13u
w=1.05u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l25 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 -150 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -90 2 0 {name=l27 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 920 -120 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MN4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 60 0 0 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 30 2 0 {name=l30 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 920 90 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 60 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {W 0.6/1.05u: P/N set for equal rise and fall} 880 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MNT
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 360 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 330 2 0 {name=l34 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 620 390 2 0 {name=l35 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 360 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPT
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 500 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 470 2 0 {name=l38 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 530 2 0 {name=l39 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 620 500 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {W 0.4/0.8u: TG delay matches the inverter at every corner} 580 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 360 0 0 {name=MP5
l=0.13u
w=1.05u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 360 0 0 {name=l41 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 920 330 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 390 2 0 {name=l43 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 920 360 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MN5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 500 0 0 {name=l45 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 920 470 2 0 {name=l46 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 920 530 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 500 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {W 0.6/1.05u: same as the INP driver} 880 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 0 {name=MP6
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 360 0 0 {name=l49 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 330 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 390 2 0 {name=l51 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 320 360 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MN6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 500 0 0 {name=l53 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 470 2 0 {name=l54 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 320 530 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 500 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {W 0.74/1.12u: small load on x} 280 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MP7
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 360 0 0 {name=l57 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 20 330 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 390 2 0 {name=l59 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 360 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN7
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 500 0 0 {name=l61 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 20 470 2 0 {name=l62 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 530 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {W 1.5/2.5u: CK drives the div4 flop clocks, 25 ps edges at tt} -20 560 0 0 0.15 0.15 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=CKIN}
C {devices/opin.sym} -200 -270 0 0 {name=p2 lab=INP}
C {devices/opin.sym} -200 -240 0 0 {name=p3 lab=INN}
C {devices/opin.sym} -200 -210 0 0 {name=p4 lab=CK}
C {devices/iopin.sym} -200 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
