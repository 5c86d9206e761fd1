v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div4: two-flop Johnson divide-by-4} -40 -400 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=q2n}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 90 -20 2 0 {name=l4 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 90 0 2 0 {name=l5 sig_type=std_logic lab=q1n}
T {Johnson stage 1, D from stage 2 Q_N} -80 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 210 -20 0 0 {name=l6 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 210 0 0 0 {name=l7 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 210 20 0 0 {name=l8 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 390 -20 2 0 {name=l9 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 390 0 2 0 {name=l10 sig_type=std_logic lab=q2n}
T {Johnson stage 2, Q sees only the buffer} 220 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 550 -20 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 510 -20 0 0 {name=l11 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 590 -20 2 0 {name=l12 sig_type=std_logic lab=CK4}
T {buf_2: 20 fF of logic clock and vwin} 470 20 0 0 0.15 0.15 {}
C {devices/ipin.sym} -250 -200 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -250 -170 0 0 {name=p2 lab=RSTB}
C {devices/opin.sym} -250 -140 0 0 {name=p3 lab=CK4}
C {devices/iopin.sym} -250 -110 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -250 -80 0 0 {name=p5 lab=VSS}
