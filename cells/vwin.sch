v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 -700 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -1100 -660 0 0 {name=p2 lab=CK}
C {opin.sym} -1100 -620 0 0 {name=p3 lab=VLO}
C {opin.sym} -1100 -580 0 0 {name=p4 lab=VHI}
C {iopin.sym} -1100 -540 0 0 {name=p5 lab=VDD}
C {iopin.sym} -1100 -500 0 0 {name=p6 lab=VSS}
T {threshold replica} -850 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -700 -700 0 0 {name=Rtop
w=0.5e-6
l=97u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {lab_pin.sym} -700 -730 0 0 {name=p7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -700 -670 0 0 {name=p8 sig_type=std_logic lab=refhi}
T {sets the replica current, about 10 uA} -620 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -580 0 0 {name=Ra
w=0.5e-6
l=39u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {lab_pin.sym} -700 -610 0 0 {name=p9 sig_type=std_logic lab=refhi}
C {lab_pin.sym} -700 -550 0 0 {name=p10 sig_type=std_logic lab=reflo}
T {0.2 V between the window edges} -620 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -460 0 0 {name=Rb
w=0.5e-6
l=43u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {lab_pin.sym} -700 -490 0 0 {name=p11 sig_type=std_logic lab=reflo}
C {lab_pin.sym} -700 -430 0 0 {name=p12 sig_type=std_logic lab=vgsd}
T {low edge minus the replica overdrive} -620 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -340 0 0 {name=Mrep
w=10u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -700 -370 0 1 {name=p13 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} -740 -340 0 0 {name=p14 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} -700 -310 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -700 -340 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {L 0.5u like the starving device, so its Vth tracks} -780 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 -520 0 0 {name=Clo
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -500 -550 0 0 {name=p17 sig_type=std_logic lab=reflo}
C {lab_pin.sym} -500 -490 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 -520 0 0 {name=Chi
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -400 -550 0 0 {name=p19 sig_type=std_logic lab=refhi}
C {lab_pin.sym} -400 -490 0 0 {name=p20 sig_type=std_logic lab=VSS}
T {MIM 10u x 10u keeps supply and clock noise off the taps} -560 -460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -700 -180 0 0 {name=xck
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -740 -180 0 0 {name=p21 sig_type=std_logic lab=CK}
C {lab_pin.sym} -660 -180 0 1 {name=p22 sig_type=std_logic lab=cki}
T {local clock buffer, one small load on CK4} -760 -135 0 0 0.2 0.2 {}
T {lo preamplifier} -410 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -310 -100 0 0 {name=Mloppi
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -290 -130 0 1 {name=p31 sig_type=std_logic lab=locn}
C {lab_pin.sym} -330 -100 0 0 {name=p32 sig_type=std_logic lab=reflo}
C {lab_pin.sym} -290 -70 0 1 {name=p33 sig_type=std_logic lab=lopt}
C {lab_pin.sym} -290 -100 0 1 {name=p34 sig_type=std_logic lab=VSS}
T {W 4u L 0.5u: offset sigma 3.9 mV} -370 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -170 -100 0 0 {name=Mlopni
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -150 -130 0 1 {name=p35 sig_type=std_logic lab=locp}
C {lab_pin.sym} -190 -100 0 0 {name=p36 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -150 -70 0 1 {name=p37 sig_type=std_logic lab=lopt}
C {lab_pin.sym} -150 -100 0 1 {name=p38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -230 20 0 0 {name=Mlopt
w=10u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -210 -10 0 1 {name=p39 sig_type=std_logic lab=lopt}
C {lab_pin.sym} -250 20 0 0 {name=p40 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} -210 50 0 1 {name=p41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -210 20 0 1 {name=p42 sig_type=std_logic lab=VSS}
T {tail mirrors the replica current} -290 65 0 0 0.2 0.2 {}
T {lo comparator} 40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -140 0 0 {name=Mlorx1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -40 -110 0 1 {name=p43 sig_type=std_logic lab=lox1}
C {lab_pin.sym} -80 -140 0 0 {name=p44 sig_type=std_logic lab=cki}
C {lab_pin.sym} -40 -170 0 1 {name=p45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -140 0 1 {name=p46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -300 0 0 {name=Mloro
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 60 -270 0 1 {name=p47 sig_type=std_logic lab=loon}
C {lab_pin.sym} 20 -300 0 0 {name=p48 sig_type=std_logic lab=cki}
C {lab_pin.sym} 60 -330 0 1 {name=p49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -300 0 1 {name=p50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 0 {name=Mlopl
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 160 -270 0 1 {name=p51 sig_type=std_logic lab=loon}
C {lab_pin.sym} 120 -300 0 0 {name=p52 sig_type=std_logic lab=loop}
C {lab_pin.sym} 160 -330 0 1 {name=p53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -300 0 1 {name=p54 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=Mlopr
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 300 -270 0 1 {name=p55 sig_type=std_logic lab=loop}
C {lab_pin.sym} 260 -300 0 0 {name=p56 sig_type=std_logic lab=loon}
C {lab_pin.sym} 300 -330 0 1 {name=p57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -300 0 1 {name=p58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=Mlorop
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 -270 0 1 {name=p59 sig_type=std_logic lab=loop}
C {lab_pin.sym} 360 -300 0 0 {name=p60 sig_type=std_logic lab=cki}
C {lab_pin.sym} 400 -330 0 1 {name=p61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -300 0 1 {name=p62 sig_type=std_logic lab=VDD}
T {reset PMOS precharge both sides} 320 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -140 0 0 {name=Mlorx2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 500 -110 0 1 {name=p63 sig_type=std_logic lab=lox2}
C {lab_pin.sym} 460 -140 0 0 {name=p64 sig_type=std_logic lab=cki}
C {lab_pin.sym} 500 -170 0 1 {name=p65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -140 0 1 {name=p66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -180 0 0 {name=Mlonl
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 160 -210 0 1 {name=p67 sig_type=std_logic lab=loon}
C {lab_pin.sym} 120 -180 0 0 {name=p68 sig_type=std_logic lab=loop}
C {lab_pin.sym} 160 -150 0 1 {name=p69 sig_type=std_logic lab=lox1}
C {lab_pin.sym} 160 -180 0 1 {name=p70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -180 0 0 {name=Mlonr
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 300 -210 0 1 {name=p71 sig_type=std_logic lab=loop}
C {lab_pin.sym} 260 -180 0 0 {name=p72 sig_type=std_logic lab=loon}
C {lab_pin.sym} 300 -150 0 1 {name=p73 sig_type=std_logic lab=lox2}
C {lab_pin.sym} 300 -180 0 1 {name=p74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -60 0 0 {name=Mloinp
w=2u
l=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 160 -90 0 1 {name=p75 sig_type=std_logic lab=lox1}
C {lab_pin.sym} 120 -60 0 0 {name=p76 sig_type=std_logic lab=lopp}
C {lab_pin.sym} 160 -30 0 1 {name=p77 sig_type=std_logic lab=lotail}
C {lab_pin.sym} 160 -60 0 1 {name=p78 sig_type=std_logic lab=VSS}
T {2u x 0.25u: small gate charge, offset divided by the preamplifier gain} 80 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -60 0 0 {name=Mloinn
w=2u
l=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 300 -90 0 1 {name=p79 sig_type=std_logic lab=lox2}
C {lab_pin.sym} 260 -60 0 0 {name=p80 sig_type=std_logic lab=lopn}
C {lab_pin.sym} 300 -30 0 1 {name=p81 sig_type=std_logic lab=lotail}
C {lab_pin.sym} 300 -60 0 1 {name=p82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 60 0 0 {name=Mlotail
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=p83 sig_type=std_logic lab=lotail}
C {lab_pin.sym} 200 60 0 0 {name=p84 sig_type=std_logic lab=cki}
C {lab_pin.sym} 240 90 0 1 {name=p85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 60 0 1 {name=p86 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 660 -260 0 0 {name=xlos
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 600 -280 0 0 {name=p87 sig_type=std_logic lab=loonb}
C {lab_pin.sym} 600 -240 0 0 {name=p88 sig_type=std_logic lab=loq}
C {lab_pin.sym} 720 -260 0 1 {name=p89 sig_type=std_logic lab=loqb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 660 -140 0 0 {name=xlor
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 600 -160 0 0 {name=p90 sig_type=std_logic lab=loopb}
C {lab_pin.sym} 600 -120 0 0 {name=p91 sig_type=std_logic lab=loqb}
C {lab_pin.sym} 720 -140 0 1 {name=p92 sig_type=std_logic lab=loq}
T {NOR latch holds the decision through reset} 600 -95 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 820 -260 0 0 {name=xloo
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 780 -260 0 0 {name=p93 sig_type=std_logic lab=loq}
C {lab_pin.sym} 860 -260 0 1 {name=p94 sig_type=std_logic lab=VLO}
T {hi preamplifier} -410 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -310 460 0 0 {name=Mhippi
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -290 430 0 1 {name=p103 sig_type=std_logic lab=hicn}
C {lab_pin.sym} -330 460 0 0 {name=p104 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -290 490 0 1 {name=p105 sig_type=std_logic lab=hipt}
C {lab_pin.sym} -290 460 0 1 {name=p106 sig_type=std_logic lab=VSS}
T {W 4u L 0.5u: offset sigma 3.9 mV} -370 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -170 460 0 0 {name=Mhipni
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -150 430 0 1 {name=p107 sig_type=std_logic lab=hicp}
C {lab_pin.sym} -190 460 0 0 {name=p108 sig_type=std_logic lab=refhi}
C {lab_pin.sym} -150 490 0 1 {name=p109 sig_type=std_logic lab=hipt}
C {lab_pin.sym} -150 460 0 1 {name=p110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -230 580 0 0 {name=Mhipt
w=10u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -210 550 0 1 {name=p111 sig_type=std_logic lab=hipt}
C {lab_pin.sym} -250 580 0 0 {name=p112 sig_type=std_logic lab=vgsd}
C {lab_pin.sym} -210 610 0 1 {name=p113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -210 580 0 1 {name=p114 sig_type=std_logic lab=VSS}
T {tail mirrors the replica current} -290 625 0 0 0.2 0.2 {}
T {hi comparator} 40 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 420 0 0 {name=Mhirx1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -40 450 0 1 {name=p115 sig_type=std_logic lab=hix1}
C {lab_pin.sym} -80 420 0 0 {name=p116 sig_type=std_logic lab=cki}
C {lab_pin.sym} -40 390 0 1 {name=p117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 420 0 1 {name=p118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 260 0 0 {name=Mhiro
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 60 290 0 1 {name=p119 sig_type=std_logic lab=hion}
C {lab_pin.sym} 20 260 0 0 {name=p120 sig_type=std_logic lab=cki}
C {lab_pin.sym} 60 230 0 1 {name=p121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 260 0 1 {name=p122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 260 0 0 {name=Mhipl
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 160 290 0 1 {name=p123 sig_type=std_logic lab=hion}
C {lab_pin.sym} 120 260 0 0 {name=p124 sig_type=std_logic lab=hiop}
C {lab_pin.sym} 160 230 0 1 {name=p125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 260 0 1 {name=p126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 260 0 0 {name=Mhipr
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 300 290 0 1 {name=p127 sig_type=std_logic lab=hiop}
C {lab_pin.sym} 260 260 0 0 {name=p128 sig_type=std_logic lab=hion}
C {lab_pin.sym} 300 230 0 1 {name=p129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 260 0 1 {name=p130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 260 0 0 {name=Mhirop
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 400 290 0 1 {name=p131 sig_type=std_logic lab=hiop}
C {lab_pin.sym} 360 260 0 0 {name=p132 sig_type=std_logic lab=cki}
C {lab_pin.sym} 400 230 0 1 {name=p133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 260 0 1 {name=p134 sig_type=std_logic lab=VDD}
T {reset PMOS precharge both sides} 320 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 420 0 0 {name=Mhirx2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=p135 sig_type=std_logic lab=hix2}
C {lab_pin.sym} 460 420 0 0 {name=p136 sig_type=std_logic lab=cki}
C {lab_pin.sym} 500 390 0 1 {name=p137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 420 0 1 {name=p138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 380 0 0 {name=Mhinl
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 160 350 0 1 {name=p139 sig_type=std_logic lab=hion}
C {lab_pin.sym} 120 380 0 0 {name=p140 sig_type=std_logic lab=hiop}
C {lab_pin.sym} 160 410 0 1 {name=p141 sig_type=std_logic lab=hix1}
C {lab_pin.sym} 160 380 0 1 {name=p142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 380 0 0 {name=Mhinr
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 300 350 0 1 {name=p143 sig_type=std_logic lab=hiop}
C {lab_pin.sym} 260 380 0 0 {name=p144 sig_type=std_logic lab=hion}
C {lab_pin.sym} 300 410 0 1 {name=p145 sig_type=std_logic lab=hix2}
C {lab_pin.sym} 300 380 0 1 {name=p146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 500 0 0 {name=Mhiinp
w=2u
l=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 160 470 0 1 {name=p147 sig_type=std_logic lab=hix1}
C {lab_pin.sym} 120 500 0 0 {name=p148 sig_type=std_logic lab=hipp}
C {lab_pin.sym} 160 530 0 1 {name=p149 sig_type=std_logic lab=hitail}
C {lab_pin.sym} 160 500 0 1 {name=p150 sig_type=std_logic lab=VSS}
T {2u x 0.25u: small gate charge, offset divided by the preamplifier gain} 80 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 500 0 0 {name=Mhiinn
w=2u
l=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=p151 sig_type=std_logic lab=hix2}
C {lab_pin.sym} 260 500 0 0 {name=p152 sig_type=std_logic lab=hipn}
C {lab_pin.sym} 300 530 0 1 {name=p153 sig_type=std_logic lab=hitail}
C {lab_pin.sym} 300 500 0 1 {name=p154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 620 0 0 {name=Mhitail
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 240 590 0 1 {name=p155 sig_type=std_logic lab=hitail}
C {lab_pin.sym} 200 620 0 0 {name=p156 sig_type=std_logic lab=cki}
C {lab_pin.sym} 240 650 0 1 {name=p157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 620 0 1 {name=p158 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 660 300 0 0 {name=xhis
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 600 280 0 0 {name=p159 sig_type=std_logic lab=hionb}
C {lab_pin.sym} 600 320 0 0 {name=p160 sig_type=std_logic lab=hiq}
C {lab_pin.sym} 720 300 0 1 {name=p161 sig_type=std_logic lab=hiqb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 660 420 0 0 {name=xhir
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 600 400 0 0 {name=p162 sig_type=std_logic lab=hiopb}
C {lab_pin.sym} 600 440 0 0 {name=p163 sig_type=std_logic lab=hiqb}
C {lab_pin.sym} 720 420 0 1 {name=p164 sig_type=std_logic lab=hiq}
T {NOR latch holds the decision through reset} 600 465 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 820 300 0 0 {name=xhio
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 780 300 0 0 {name=p165 sig_type=std_logic lab=hiq}
C {lab_pin.sym} 860 300 0 1 {name=p166 sig_type=std_logic lab=VHI}
T {The cascoded preamplifiers keep latch kickback off VCTRL and the reference taps.} -400 740 0 0 0.2 0.2 {}
T {VLO is set when reflo is above VCTRL, VHI when VCTRL is above refhi} -400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -310 -300 0 0 {name=Rlon
w=1e-6
l=117u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {lab_pin.sym} -310 -330 0 0 {name=p167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -310 -270 0 0 {name=p168 sig_type=std_logic lab=lopn}
C {sg13g2_pr/rppd.sym} -170 -300 0 0 {name=Rlop
w=1e-6
l=117u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {lab_pin.sym} -170 -330 0 0 {name=p169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -170 -270 0 0 {name=p170 sig_type=std_logic lab=lopp}
T {rppd loads, 117 squares: gain about 2.8 and no load that turns off when the latch kicks} -400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -310 -200 0 0 {name=Mlocn
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -290 -230 0 1 {name=p171 sig_type=std_logic lab=lopn}
C {lab_pin.sym} -330 -200 0 0 {name=p172 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -290 -170 0 1 {name=p173 sig_type=std_logic lab=locn}
C {lab_pin.sym} -290 -200 0 1 {name=p174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -170 -200 0 0 {name=Mlocp
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -150 -230 0 1 {name=p175 sig_type=std_logic lab=lopp}
C {lab_pin.sym} -190 -200 0 0 {name=p176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -150 -170 0 1 {name=p177 sig_type=std_logic lab=locp}
C {lab_pin.sym} -150 -200 0 1 {name=p178 sig_type=std_logic lab=VSS}
T {cascodes hold the input drains still, so the output swing never reaches VCTRL} -400 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 -40 0 0 {name=Clon
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -560 -70 0 0 {name=p179 sig_type=std_logic lab=lopn}
C {lab_pin.sym} -560 -10 0 0 {name=p180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -480 -40 0 0 {name=Clop
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -480 -70 0 0 {name=p181 sig_type=std_logic lab=lopp}
C {lab_pin.sym} -480 -10 0 0 {name=p182 sig_type=std_logic lab=VSS}
T {5u x 5u MIM soaks up the latch kick on the outputs} -620 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -310 260 0 0 {name=Rhin
w=1e-6
l=117u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {lab_pin.sym} -310 230 0 0 {name=p183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -310 290 0 0 {name=p184 sig_type=std_logic lab=hipn}
C {sg13g2_pr/rppd.sym} -170 260 0 0 {name=Rhip
w=1e-6
l=117u
model=rppd
body=VSS
spiceprefix=X
b=0}
C {lab_pin.sym} -170 230 0 0 {name=p185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -170 290 0 0 {name=p186 sig_type=std_logic lab=hipp}
T {rppd loads, 117 squares: gain about 2.8 and no load that turns off when the latch kicks} -400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -310 360 0 0 {name=Mhicn
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -290 330 0 1 {name=p187 sig_type=std_logic lab=hipn}
C {lab_pin.sym} -330 360 0 0 {name=p188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -290 390 0 1 {name=p189 sig_type=std_logic lab=hicn}
C {lab_pin.sym} -290 360 0 1 {name=p190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -170 360 0 0 {name=Mhicp
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -150 330 0 1 {name=p191 sig_type=std_logic lab=hipp}
C {lab_pin.sym} -190 360 0 0 {name=p192 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -150 390 0 1 {name=p193 sig_type=std_logic lab=hicp}
C {lab_pin.sym} -150 360 0 1 {name=p194 sig_type=std_logic lab=VSS}
T {cascodes hold the input drains still, so the output swing never reaches VCTRL} -400 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -560 520 0 0 {name=Chin
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -560 490 0 0 {name=p195 sig_type=std_logic lab=hipn}
C {lab_pin.sym} -560 550 0 0 {name=p196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -480 520 0 0 {name=Chip
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -480 490 0 0 {name=p197 sig_type=std_logic lab=hipp}
C {lab_pin.sym} -480 550 0 0 {name=p198 sig_type=std_logic lab=VSS}
T {5u x 5u MIM soaks up the latch kick on the outputs} -620 575 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 560 -420 0 0 {name=xilon
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 520 -420 0 0 {name=p199 sig_type=std_logic lab=loon}
C {lab_pin.sym} 600 -420 0 1 {name=p200 sig_type=std_logic lab=loonb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 560 -380 0 0 {name=xilop
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 520 -380 0 0 {name=p201 sig_type=std_logic lab=loop}
C {lab_pin.sym} 600 -380 0 1 {name=p202 sig_type=std_logic lab=loopb}
T {equal inverter loads on both latch outputs, so the held flag cannot bias the next decision} 480 -470 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 560 140 0 0 {name=xihin
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 520 140 0 0 {name=p203 sig_type=std_logic lab=hion}
C {lab_pin.sym} 600 140 0 1 {name=p204 sig_type=std_logic lab=hionb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 560 180 0 0 {name=xihip
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 520 180 0 0 {name=p205 sig_type=std_logic lab=hiop}
C {lab_pin.sym} 600 180 0 1 {name=p206 sig_type=std_logic lab=hiopb}
T {equal inverter loads on both latch outputs, so the held flag cannot bias the next decision} 480 90 0 0 0.2 0.2 {}
