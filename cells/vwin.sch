v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -900 -130 -900 -110 {lab=vgsd}
N -900 -110 -900 -90 {lab=vgsd}
N -900 -110 -960 -110 {lab=vgsd}
N -960 -110 -960 -60 {lab=vgsd}
N -960 -60 -940 -60 {lab=vgsd}
N -900 -530 -900 -510 {lab=refhi}
N -900 -510 -900 -490 {lab=refhi}
N -900 -510 -800 -510 {lab=refhi}
N -800 -510 -630 -510 {lab=refhi}
N -630 -510 -610 -510 {lab=refhi}
N -900 -430 -900 -410 {lab=acqhi}
N -900 -410 -900 -390 {lab=acqhi}
N -900 -410 -800 -410 {lab=acqhi}
N -800 -410 -630 -410 {lab=acqhi}
N -630 -410 -610 -410 {lab=acqhi}
N -900 -330 -900 -310 {lab=acqlo}
N -900 -310 -900 -290 {lab=acqlo}
N -900 -310 -800 -310 {lab=acqlo}
N -800 -310 -630 -310 {lab=acqlo}
N -630 -310 -610 -310 {lab=acqlo}
N -900 -230 -900 -210 {lab=reflo}
N -900 -210 -900 -190 {lab=reflo}
N -900 -210 -800 -210 {lab=reflo}
N -800 -210 -630 -210 {lab=reflo}
N -630 -210 -610 -210 {lab=reflo}
N -520 -400 -520 -450 {lab=hitap}
N -520 -450 -610 -450 {lab=hitap}
N -610 -450 -630 -450 {lab=hitap}
N -520 -400 -520 -350 {lab=hitap}
N -520 -350 -610 -350 {lab=hitap}
N -610 -350 -630 -350 {lab=hitap}
N -520 -400 -490 -400 {lab=hitap}
N -490 -400 -490 -560 {lab=hitap}
N -490 -560 -340 -560 {lab=hitap}
N -520 -200 -520 -250 {lab=lotap}
N -520 -250 -610 -250 {lab=lotap}
N -610 -250 -630 -250 {lab=lotap}
N -520 -200 -520 -150 {lab=lotap}
N -520 -150 -610 -150 {lab=lotap}
N -610 -150 -630 -150 {lab=lotap}
N -520 -200 -470 -200 {lab=lotap}
N -470 -200 -470 140 {lab=lotap}
N -470 140 -340 140 {lab=lotap}
N -1060 520 -940 520 {lab=ACQ}
N -860 520 -820 520 {lab=acqb}
N -820 520 -800 520 {lab=acqb}
N -720 520 -680 520 {lab=acqt}
N -1060 420 -940 420 {lab=CK}
N -860 420 -800 420 {lab=cki}
N -300 -730 -300 -710 {lab=hipp}
N -300 -710 -300 -690 {lab=hipp}
N -300 -630 -300 -590 {lab=hicp}
N -160 -730 -160 -710 {lab=hipn}
N -160 -710 -160 -690 {lab=hipn}
N -160 -630 -160 -590 {lab=hicn}
N -300 -530 -300 -490 {lab=hipt}
N -300 -490 -230 -490 {lab=hipt}
N -230 -490 -160 -490 {lab=hipt}
N -160 -490 -160 -530 {lab=hipt}
N -230 -490 -230 -470 {lab=hipt}
N -120 -560 -40 -560 {lab=VCTRL}
N 200 -710 200 -680 {lab=hion}
N 200 -680 200 -650 {lab=hion}
N 140 -710 200 -710 {lab=hion}
N 400 -710 400 -690 {lab=hiop}
N 400 -690 400 -650 {lab=hiop}
N 460 -710 400 -710 {lab=hiop}
N 240 -620 240 -690 {lab=hiop}
N 240 -690 240 -740 {lab=hiop}
N 240 -690 400 -690 {lab=hiop}
N 360 -620 360 -680 {lab=hion}
N 360 -680 360 -740 {lab=hion}
N 360 -680 200 -680 {lab=hion}
N 200 -590 200 -530 {lab=hix1}
N 200 -530 80 -530 {lab=hix1}
N 400 -590 400 -530 {lab=hix2}
N 400 -530 520 -530 {lab=hix2}
N 200 -470 200 -450 {lab=hitail}
N 200 -450 300 -450 {lab=hitail}
N 300 -450 400 -450 {lab=hitail}
N 400 -450 400 -470 {lab=hitail}
N -300 -710 -380 -710 {lab=hipp}
N -380 -710 -380 -820 {lab=hipp}
N -380 -820 0 -820 {lab=hipp}
N 0 -820 0 -500 {lab=hipp}
N 0 -500 160 -500 {lab=hipp}
N -160 -710 -100 -710 {lab=hipn}
N -100 -710 -70 -710 {lab=hipn}
N -70 -710 -70 -350 {lab=hipn}
N -70 -350 440 -350 {lab=hipn}
N 440 -350 440 -500 {lab=hipn}
N 360 -740 360 -860 {lab=hion}
N 360 -860 600 -860 {lab=hion}
N 240 -740 240 -780 {lab=hiop}
N 240 -780 600 -780 {lab=hiop}
N 680 -860 760 -860 {lab=hionb}
N 680 -780 760 -780 {lab=hiopb}
N 880 -840 900 -840 {lab=hiqb}
N 900 -840 900 -810 {lab=hiqb}
N 900 -810 740 -810 {lab=hiqb}
N 740 -810 740 -740 {lab=hiqb}
N 740 -740 760 -740 {lab=hiqb}
N 880 -760 920 -760 {lab=hiq}
N 920 -760 920 -800 {lab=hiq}
N 920 -800 720 -800 {lab=hiq}
N 720 -800 720 -820 {lab=hiq}
N 720 -820 760 -820 {lab=hiq}
N 920 -760 980 -760 {lab=hiq}
N 1060 -760 1120 -760 {lab=VHI}
N -300 -30 -300 -10 {lab=lopn}
N -300 -10 -300 10 {lab=lopn}
N -300 70 -300 110 {lab=locn}
N -160 -30 -160 -10 {lab=lopp}
N -160 -10 -160 10 {lab=lopp}
N -160 70 -160 110 {lab=locp}
N -300 170 -300 210 {lab=lopt}
N -300 210 -230 210 {lab=lopt}
N -230 210 -160 210 {lab=lopt}
N -160 210 -160 170 {lab=lopt}
N -230 210 -230 230 {lab=lopt}
N -120 140 -40 140 {lab=VCTRL}
N 200 -10 200 20 {lab=loop}
N 200 20 200 50 {lab=loop}
N 140 -10 200 -10 {lab=loop}
N 400 -10 400 10 {lab=loon}
N 400 10 400 50 {lab=loon}
N 460 -10 400 -10 {lab=loon}
N 240 80 240 10 {lab=loon}
N 240 10 240 -40 {lab=loon}
N 240 10 400 10 {lab=loon}
N 360 80 360 20 {lab=loop}
N 360 20 360 -40 {lab=loop}
N 360 20 200 20 {lab=loop}
N 200 110 200 170 {lab=lox2}
N 200 170 80 170 {lab=lox2}
N 400 110 400 170 {lab=lox1}
N 400 170 520 170 {lab=lox1}
N 200 230 200 250 {lab=lotail}
N 200 250 300 250 {lab=lotail}
N 300 250 400 250 {lab=lotail}
N 400 250 400 230 {lab=lotail}
N -300 -10 -380 -10 {lab=lopn}
N -380 -10 -380 -120 {lab=lopn}
N -380 -120 0 -120 {lab=lopn}
N 0 -120 0 200 {lab=lopn}
N 0 200 160 200 {lab=lopn}
N -160 -10 -100 -10 {lab=lopp}
N -100 -10 -70 -10 {lab=lopp}
N -70 -10 -70 350 {lab=lopp}
N -70 350 440 350 {lab=lopp}
N 440 350 440 200 {lab=lopp}
N 360 -40 360 -160 {lab=loop}
N 360 -160 600 -160 {lab=loop}
N 240 -40 240 -80 {lab=loon}
N 240 -80 600 -80 {lab=loon}
N 680 -160 760 -160 {lab=loopb}
N 680 -80 760 -80 {lab=loonb}
N 880 -140 900 -140 {lab=loq}
N 900 -140 900 -110 {lab=loq}
N 900 -110 740 -110 {lab=loq}
N 740 -110 740 -40 {lab=loq}
N 740 -40 760 -40 {lab=loq}
N 880 -60 920 -60 {lab=loqb}
N 920 -60 920 -100 {lab=loqb}
N 920 -100 720 -100 {lab=loqb}
N 720 -100 720 -120 {lab=loqb}
N 720 -120 760 -120 {lab=loqb}
N 900 -140 980 -140 {lab=loq}
N 1060 -140 1120 -140 {lab=VLO}
N -40 -560 -40 -280 {lab=VCTRL}
N -40 -280 -40 140 {lab=VCTRL}
N -40 -280 -100 -280 {lab=VCTRL}
C {ipin.sym} -100 -280 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -1060 420 0 0 {name=p2 lab=CK}
C {ipin.sym} -1060 520 0 0 {name=p3 lab=ACQ}
C {iopin.sym} -1060 620 0 0 {name=p4 lab=VDD}
C {iopin.sym} -1060 660 0 0 {name=p5 lab=VSS}
T {threshold replica and window ladder} -1000 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -900 -560 0 0 {name=Rtop
w=0.5e-6
l=94.5u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {lab_pin.sym} -900 -590 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {sets the replica current, about 10 uA, with 2.5u given to Rhia} -1120 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -460 0 0 {name=Rhia
w=1.0e-6
l=11.15u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {sg13g2_pr/rppd.sym} -900 -360 0 0 {name=Rmid
w=0.5e-6
l=33.2u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {sg13g2_pr/rppd.sym} -900 -260 0 0 {name=Rloa
w=1.0e-6
l=4.82u
model=rppd
body=VSS
spiceprefix=X
b=0}
T {1u x 11.15u: 30 mV high step for 20 K of band 00's drift, 1u wide for sigma} -1260 -470 0 0 0.2 0.2 {}
T {1u x 4.82u: 13 mV acquire step, drawn large for 0.85% sigma} -1260 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -160 0 0 {name=Rb
w=0.5e-6
l=43u
model=rppd
body=VSS
spiceprefix=X
b=0}
T {low edge minus the replica overdrive} -1120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 -60 0 0 {name=Mrep
w=10u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -900 -30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -900 -60 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {L 0.5u like the starving device, so its Vth tracks} -1000 -15 0 0 0.2 0.2 {}
C {lab_wire.sym} -900 -130 0 0 {name=n1 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} -960 -110 0 0 {name=l4 sig_type=std_logic lab=vgsd}
C {lab_wire.sym} -900 -530 0 0 {name=n2 sig_type=std_logic lab=refhi}
C {sg13g2_pr/cap_cmim.sym} -800 -480 0 0 {name=Chi
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -800 -450 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -900 -430 0 0 {name=n3 sig_type=std_logic lab=acqhi}
C {sg13g2_pr/cap_cmim.sym} -800 -380 0 0 {name=Chia
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -800 -350 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -900 -330 0 0 {name=n4 sig_type=std_logic lab=acqlo}
C {sg13g2_pr/cap_cmim.sym} -800 -280 0 0 {name=Cloa
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -800 -250 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -900 -230 0 0 {name=n5 sig_type=std_logic lab=reflo}
C {sg13g2_pr/cap_cmim.sym} -800 -180 0 0 {name=Clo
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -800 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MIM 10u x 10u on every tap keeps supply, clock and select noise off it} -840 -110 0 0 0.2 0.2 {}
T {tap select: ACQ high takes the acquire taps} -700 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 -480 0 0 {name=Mhikn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -590 -480 0 1 {name=Mhikp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -670 -480 0 0 {name=l9 sig_type=std_logic lab=acqb}
C {lab_pin.sym} -570 -480 0 1 {name=l10 sig_type=std_logic lab=acqt}
C {lab_pin.sym} -630 -480 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 -480 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 -380 0 0 {name=Mhian
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -590 -380 0 1 {name=Mhiap
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -670 -380 0 0 {name=l13 sig_type=std_logic lab=acqt}
C {lab_pin.sym} -570 -380 0 1 {name=l14 sig_type=std_logic lab=acqb}
C {lab_pin.sym} -630 -380 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 -380 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -520 -400 0 0 {name=n6 sig_type=std_logic lab=hitap}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 -180 0 0 {name=Mlokn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -590 -180 0 1 {name=Mlokp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -670 -180 0 0 {name=l17 sig_type=std_logic lab=acqb}
C {lab_pin.sym} -570 -180 0 1 {name=l18 sig_type=std_logic lab=acqt}
C {lab_pin.sym} -630 -180 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 -180 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 -280 0 0 {name=Mloan
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -590 -280 0 1 {name=Mloap
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -670 -280 0 0 {name=l21 sig_type=std_logic lab=acqt}
C {lab_pin.sym} -570 -280 0 1 {name=l22 sig_type=std_logic lab=acqb}
C {lab_pin.sym} -630 -280 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -610 -280 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -520 -200 0 0 {name=n7 sig_type=std_logic lab=lotap}
T {select gates W 0.5u L 0.13u: little charge kicked onto the taps, and the input gate still settles in about 1 ns} -700 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -900 520 0 0 {name=xacqb
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -760 520 0 0 {name=xacqt
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_wire.sym} -860 520 0 0 {name=n8 sig_type=std_logic lab=acqb}
C {lab_pin.sym} -820 520 0 0 {name=l25 sig_type=std_logic lab=acqb}
C {lab_wire.sym} -720 520 0 0 {name=n9 sig_type=std_logic lab=acqt}
C {lab_pin.sym} -680 520 0 1 {name=l26 sig_type=std_logic lab=acqt}
T {both select phases made locally, one small load on ACQ} -1000 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -900 420 0 0 {name=xck
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_wire.sym} -860 420 0 0 {name=n10 sig_type=std_logic lab=cki}
C {lab_pin.sym} -800 420 0 1 {name=l27 sig_type=std_logic lab=cki}
T {local clock buffer, one small load on CK4} -1000 460 0 0 0.2 0.2 {}
T {hi preamplifier} -400 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 -760 0 0 {name=Rhip
w=1e-6
l=117u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {lab_pin.sym} -300 -790 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} -160 -760 0 0 {name=Rhin
w=1e-6
l=117u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {lab_pin.sym} -160 -790 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -660 0 0 {name=Mhicp
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -660 0 1 {name=Mhicn
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -300 -660 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -660 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 -660 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -660 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -560 0 0 {name=Mhipni
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -560 0 1 {name=Mhippi
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -300 -560 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -560 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -440 0 0 {name=Mhipt
w=10u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -270 -440 0 0 {name=l36 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} -230 -410 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 -440 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {W 4u L 0.5u: offset sigma 3.9 mV} -380 -520 0 0 0.2 0.2 {}
T {tail mirrors the replica current} -290 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -380 -680 0 0 {name=Chip
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -380 -650 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 -680 0 0 {name=Chin
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -100 -650 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {rppd loads, 117 squares: gain about 2.8 and no load that turns off when the latch kicks} -560 -840 0 0 0.2 0.2 {}
T {cascodes hold the input drains still, so the output swing never reaches VCTRL} -560 -620 0 0 0.2 0.2 {}
T {5u x 5u MIM soaks up the latch kick} -560 -730 0 0 0.2 0.2 {}
C {lab_wire.sym} -300 -730 0 0 {name=n11 sig_type=std_logic lab=hipp}
C {lab_wire.sym} -300 -630 0 0 {name=n12 sig_type=std_logic lab=hicp}
C {lab_wire.sym} -160 -730 0 0 {name=n13 sig_type=std_logic lab=hipn}
C {lab_wire.sym} -160 -630 0 0 {name=n14 sig_type=std_logic lab=hicn}
C {lab_wire.sym} -300 -530 0 0 {name=n15 sig_type=std_logic lab=hipt}
T {hi comparator} 140 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -740 0 1 {name=Mhipl
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -740 0 0 {name=Mhipr
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -740 0 0 {name=Mhiro
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -740 0 1 {name=Mhirop
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -620 0 1 {name=Mhinl
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -620 0 0 {name=Mhinr
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -560 0 0 {name=Mhirx1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -560 0 1 {name=Mhirx2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -500 0 0 {name=Mhiinp
w=2u
l=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -500 0 1 {name=Mhiinn
w=2u
l=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -420 0 0 {name=Mhitail
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 200 -770 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -740 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -770 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -740 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -770 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -740 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -770 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -740 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -590 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -560 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -590 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -560 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -620 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -620 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -500 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -500 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -390 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -420 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -740 0 0 {name=l59 sig_type=std_logic lab=cki}
C {lab_pin.sym} 500 -740 0 1 {name=l60 sig_type=std_logic lab=cki}
C {lab_pin.sym} 40 -560 0 0 {name=l61 sig_type=std_logic lab=cki}
C {lab_pin.sym} 560 -560 0 1 {name=l62 sig_type=std_logic lab=cki}
C {lab_pin.sym} 260 -420 0 0 {name=l63 sig_type=std_logic lab=cki}
T {reset PMOS precharge both sides} 440 -800 0 0 0.2 0.2 {}
T {2u x 0.25u: small gate charge, offset divided by the preamplifier gain} 100 -380 0 0 0.2 0.2 {}
C {lab_wire.sym} 200 -710 0 0 {name=n16 sig_type=std_logic lab=hion}
C {lab_wire.sym} 400 -710 0 0 {name=n17 sig_type=std_logic lab=hiop}
C {lab_wire.sym} 200 -590 0 0 {name=n18 sig_type=std_logic lab=hix1}
C {lab_wire.sym} 400 -590 0 0 {name=n19 sig_type=std_logic lab=hix2}
C {lab_wire.sym} 200 -470 0 0 {name=n20 sig_type=std_logic lab=hitail}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 -860 0 0 {name=xihin
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 -780 0 0 {name=xihip
VDD=VDD
VSS=VSS
prefix=sg13g2_}
T {equal inverter loads on both latch outputs, so the held flag cannot bias the next decision} 540 -920 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 820 -840 0 0 {name=xhis
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 820 -760 0 0 {name=xhir
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_wire.sym} 680 -860 0 0 {name=n21 sig_type=std_logic lab=hionb}
C {lab_wire.sym} 680 -780 0 0 {name=n22 sig_type=std_logic lab=hiopb}
C {lab_wire.sym} 880 -840 0 0 {name=n23 sig_type=std_logic lab=hiqb}
C {lab_wire.sym} 880 -760 0 0 {name=n24 sig_type=std_logic lab=hiq}
T {NOR latch holds the decision through reset} 760 -700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1020 -760 0 0 {name=xhio
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {opin.sym} 1120 -760 0 0 {name=p6 lab=VHI}
T {lo preamplifier} -400 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 -60 0 0 {name=Rlon
w=1e-6
l=117u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {lab_pin.sym} -300 -90 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} -160 -60 0 0 {name=Rlop
w=1e-6
l=117u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {lab_pin.sym} -160 -90 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 40 0 0 {name=Mlocn
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 40 0 1 {name=Mlocp
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -300 40 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 40 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 40 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 40 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 140 0 0 {name=Mloppi
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 140 0 1 {name=Mlopni
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -300 140 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 140 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 260 0 0 {name=Mlopt
w=10u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -270 260 0 0 {name=l72 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} -230 290 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 260 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {W 4u L 0.5u: offset sigma 3.9 mV} -380 180 0 0 0.2 0.2 {}
T {tail mirrors the replica current} -290 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -380 20 0 0 {name=Clon
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -380 50 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 20 0 0 {name=Clop
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -100 50 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {rppd loads, 117 squares: gain about 2.8 and no load that turns off when the latch kicks} -560 -140 0 0 0.2 0.2 {}
T {cascodes hold the input drains still, so the output swing never reaches VCTRL} -560 80 0 0 0.2 0.2 {}
T {5u x 5u MIM soaks up the latch kick} -560 -30 0 0 0.2 0.2 {}
C {lab_wire.sym} -300 -30 0 0 {name=n25 sig_type=std_logic lab=lopn}
C {lab_wire.sym} -300 70 0 0 {name=n26 sig_type=std_logic lab=locn}
C {lab_wire.sym} -160 -30 0 0 {name=n27 sig_type=std_logic lab=lopp}
C {lab_wire.sym} -160 70 0 0 {name=n28 sig_type=std_logic lab=locp}
C {lab_wire.sym} -300 170 0 0 {name=n29 sig_type=std_logic lab=lopt}
T {lo comparator} 140 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -40 0 1 {name=Mlopr
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -40 0 0 {name=Mlopl
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -40 0 0 {name=Mlorop
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -40 0 1 {name=Mloro
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 80 0 1 {name=Mlonr
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 80 0 0 {name=Mlonl
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 140 0 0 {name=Mlorx2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 140 0 1 {name=Mlorx1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 200 0 0 {name=Mloinn
w=2u
l=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 1 {name=Mloinp
w=2u
l=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 280 0 0 {name=Mlotail
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 200 -70 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -40 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -70 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -40 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -70 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -40 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -70 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -40 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 110 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 140 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 110 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 140 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 80 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 80 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 200 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 200 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 310 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 280 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -40 0 0 {name=l95 sig_type=std_logic lab=cki}
C {lab_pin.sym} 500 -40 0 1 {name=l96 sig_type=std_logic lab=cki}
C {lab_pin.sym} 40 140 0 0 {name=l97 sig_type=std_logic lab=cki}
C {lab_pin.sym} 560 140 0 1 {name=l98 sig_type=std_logic lab=cki}
C {lab_pin.sym} 260 280 0 0 {name=l99 sig_type=std_logic lab=cki}
T {reset PMOS precharge both sides} 440 -100 0 0 0.2 0.2 {}
T {2u x 0.25u: small gate charge, offset divided by the preamplifier gain} 100 320 0 0 0.2 0.2 {}
C {lab_wire.sym} 200 -10 0 0 {name=n30 sig_type=std_logic lab=loop}
C {lab_wire.sym} 400 -10 0 0 {name=n31 sig_type=std_logic lab=loon}
C {lab_wire.sym} 200 110 0 0 {name=n32 sig_type=std_logic lab=lox2}
C {lab_wire.sym} 400 110 0 0 {name=n33 sig_type=std_logic lab=lox1}
C {lab_wire.sym} 200 230 0 0 {name=n34 sig_type=std_logic lab=lotail}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 -160 0 0 {name=xilop
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 -80 0 0 {name=xilon
VDD=VDD
VSS=VSS
prefix=sg13g2_}
T {equal inverter loads on both latch outputs, so the held flag cannot bias the next decision} 540 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 820 -140 0 0 {name=xlor
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 820 -60 0 0 {name=xlos
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_wire.sym} 680 -160 0 0 {name=n35 sig_type=std_logic lab=loopb}
C {lab_wire.sym} 680 -80 0 0 {name=n36 sig_type=std_logic lab=loonb}
C {lab_wire.sym} 880 -140 0 0 {name=n37 sig_type=std_logic lab=loq}
C {lab_wire.sym} 880 -60 0 0 {name=n38 sig_type=std_logic lab=loqb}
T {NOR latch holds the decision through reset} 760 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1020 -140 0 0 {name=xloo
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {opin.sym} 1120 -140 0 0 {name=p7 lab=VLO}
C {lab_wire.sym} -40 -560 0 0 {name=n39 sig_type=std_logic lab=VCTRL}
T {VLO is set when the low tap is above VCTRL, VHI when VCTRL is above the high tap} -560 880 0 0 0.2 0.2 {}
T {The cascoded preamplifiers keep latch kickback off VCTRL and the taps.} -560 920 0 0 0.2 0.2 {}
