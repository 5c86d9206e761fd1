v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pbuf: non-inverting tapered phase buffer} -40 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -90 2 0 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -120 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1
l=0.32u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 30 2 0 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 90 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {L 0.32u N, W 1.2/1.4u: gate area for Vth matching on the slow tap edge, input under 8 fF} -20 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MP2
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 320 -150 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -90 2 0 {name=l11 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 320 -120 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 60 0 0 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 320 30 2 0 {name=l14 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 320 90 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 60 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {W 1.5/3.0u: taper x2.5} 280 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=MP3
l=0.13u
w=8.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l17 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 620 -150 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -90 2 0 {name=l19 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 620 -120 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN3
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 60 0 0 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 620 30 2 0 {name=l22 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 620 90 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 60 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {W 3.5/8.0u: taper x2.5} 580 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MP4
l=0.13u
w=17.0u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l25 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 920 -150 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -90 2 0 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 -120 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MN4
l=0.13u
w=7.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 60 0 0 {name=l29 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 920 30 2 0 {name=l30 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 920 90 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 60 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {W 7.0/17.0u: drives 200 fF lane load, 60 to 70 ps edges at tt} 880 130 0 0 0.15 0.15 {}
C {devices/ipin.sym} -200 -260 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -200 -230 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -200 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -170 0 0 {name=p4 lab=VSS}
