v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 -900 0 0 {name=p1 lab=REF}
C {ipin.sym} -1100 -860 0 0 {name=p2 lab=FB}
C {ipin.sym} -1100 -820 0 0 {name=p3 lab=PH7}
C {ipin.sym} -1100 -780 0 0 {name=p4 lab=TAP9}
C {ipin.sym} -1100 -740 0 0 {name=p5 lab=EN}
C {opin.sym} -1100 -700 0 0 {name=p6 lab=UP}
C {opin.sym} -1100 -660 0 0 {name=p7 lab=UPB}
C {opin.sym} -1100 -620 0 0 {name=p8 lab=DN}
C {opin.sym} -1100 -580 0 0 {name=p9 lab=DNB}
C {opin.sym} -1100 -540 0 0 {name=p10 lab=LONG}
C {opin.sym} -1100 -500 0 0 {name=p11 lab=SHORT}
C {iopin.sym} -1100 -460 0 0 {name=p12 lab=VDD}
C {iopin.sym} -1100 -420 0 0 {name=p13 lab=VSS}
T {tie high} -900 -1000 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -840 -940 0 0 {name=xtie
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -880 -940 0 0 {name=p14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -800 -940 0 1 {name=p15 sig_type=std_logic lab=hi}
T {inv_1 as tie-high, the kit library has no tiehi symbol} -900 -895 0 0 0.2 0.2 {}
T {start control and phase flops} -560 -1000 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -450 -880 0 0 {name=xarm
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -540 -900 0 0 {name=p16 sig_type=std_logic lab=FB}
C {lab_pin.sym} -540 -880 0 0 {name=p17 sig_type=std_logic lab=hi}
C {lab_pin.sym} -540 -860 0 0 {name=p18 sig_type=std_logic lab=rarm}
C {lab_pin.sym} -360 -900 0 1 {name=p19 sig_type=std_logic lab=arm}
C {lab_pin.sym} -360 -880 0 1 {name=p20 sig_type=std_logic lab=armn}
T {ARM: first FB edge after ENS} -510 -835 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -450 -720 0 0 {name=xup
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -540 -740 0 0 {name=p21 sig_type=std_logic lab=REF}
C {lab_pin.sym} -540 -720 0 0 {name=p22 sig_type=std_logic lab=hi}
C {lab_pin.sym} -540 -700 0 0 {name=p23 sig_type=std_logic lab=rup}
C {lab_pin.sym} -360 -740 0 1 {name=p24 sig_type=std_logic lab=upq}
C {lab_pin.sym} -360 -720 0 1 {name=p25 sig_type=std_logic lab=upqn}
T {REF flop, reset until ARM} -510 -675 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -450 -560 0 0 {name=xdn
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -540 -580 0 0 {name=p26 sig_type=std_logic lab=FB}
C {lab_pin.sym} -540 -560 0 0 {name=p27 sig_type=std_logic lab=hi}
C {lab_pin.sym} -540 -540 0 0 {name=p28 sig_type=std_logic lab=rdn}
C {lab_pin.sym} -360 -580 0 1 {name=p29 sig_type=std_logic lab=dnq}
C {lab_pin.sym} -360 -560 0 1 {name=p30 sig_type=std_logic lab=dnqn}
T {FB flop, reset until ENS} -510 -515 0 0 0.2 0.2 {}
T {input load matching} -560 -460 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -450 -380 0 0 {name=xdref
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -540 -400 0 0 {name=p31 sig_type=std_logic lab=REF}
C {lab_pin.sym} -540 -380 0 0 {name=p32 sig_type=std_logic lab=hi}
C {lab_pin.sym} -540 -360 0 0 {name=p33 sig_type=std_logic lab=hi}
C {lab_pin.sym} -360 -400 0 1 {name=p34 sig_type=std_logic lab=drefq}
C {lab_pin.sym} -360 -380 0 1 {name=p35 sig_type=std_logic lab=drefqn}
T {dummy clock for xarm on FB} -510 -335 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -750 -240 0 0 {name=xdfbd
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -790 -240 0 0 {name=p36 sig_type=std_logic lab=FB}
C {lab_pin.sym} -710 -240 0 1 {name=p37 sig_type=std_logic lab=fbd}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -450 -240 0 0 {name=xdfb
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -540 -260 0 0 {name=p38 sig_type=std_logic lab=fbd}
C {lab_pin.sym} -540 -240 0 0 {name=p39 sig_type=std_logic lab=hi}
C {lab_pin.sym} -540 -220 0 0 {name=p40 sig_type=std_logic lab=hi}
C {lab_pin.sym} -360 -260 0 1 {name=p41 sig_type=std_logic lab=dfbq}
C {lab_pin.sym} -360 -240 0 1 {name=p42 sig_type=std_logic lab=dfbqn}
T {dummy of the flag clock buffer on REF} -510 -195 0 0 0.2 0.2 {}
T {REF and FB each see two flop clocks, one latch gate and one buf_1} -800 -170 0 0 0.2 0.2 {}
T {reset path} -50 -1000 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 -920 0 0 {name=xboth
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -60 -940 0 0 {name=p43 sig_type=std_logic lab=upq}
C {lab_pin.sym} -60 -900 0 0 {name=p44 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 60 -920 0 1 {name=p45 sig_type=std_logic lab=both}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 -980 0 0 {name=xrup
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 140 -1000 0 0 {name=p46 sig_type=std_logic lab=both}
C {lab_pin.sym} 140 -960 0 0 {name=p47 sig_type=std_logic lab=arm}
C {lab_pin.sym} 260 -980 0 1 {name=p48 sig_type=std_logic lab=rup}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 -860 0 0 {name=xrdn
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 140 -880 0 0 {name=p49 sig_type=std_logic lab=both}
C {lab_pin.sym} 140 -840 0 0 {name=p50 sig_type=std_logic lab=ens}
C {lab_pin.sym} 260 -860 0 1 {name=p51 sig_type=std_logic lab=rdn}
T {no added delay: gates and flop reset-to-Q give the overlap} 140 -815 0 0 0.2 0.2 {}
T {An inverter pair here made the ss_hot reset pulse 573 ps, over T/3 at 600 MHz, so the} -60 -790 0 0 0.18 0.18 {}
T {overlap is left to the gates and the flop reset-to-Q (no dead zone seen at any corner).} -60 -770 0 0 0.18 0.18 {}
T {complementary outputs} -50 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -620 0 0 {name=Mtnup
w=0.42u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -650 0 1 {name=p52 sig_type=std_logic lab=upqn}
C {lab_pin.sym} -20 -620 0 0 {name=p53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -590 0 1 {name=p54 sig_type=std_logic lab=uptg}
C {lab_pin.sym} 20 -620 0 1 {name=p55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -620 0 0 {name=Mtpup
w=1.12u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 -650 0 1 {name=p56 sig_type=std_logic lab=upqn}
C {lab_pin.sym} 80 -620 0 0 {name=p57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -590 0 1 {name=p58 sig_type=std_logic lab=uptg}
C {lab_pin.sym} 120 -620 0 1 {name=p59 sig_type=std_logic lab=VDD}
T {W 0.42u/1.12u: pass gate delay equals the inv_1} -40 -575 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 320 -620 0 0 {name=xoup
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 280 -620 0 0 {name=p60 sig_type=std_logic lab=uptg}
C {lab_pin.sym} 360 -620 0 1 {name=p61 sig_type=std_logic lab=UP}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 180 -520 0 0 {name=xiup
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 140 -520 0 0 {name=p62 sig_type=std_logic lab=upqn}
C {lab_pin.sym} 220 -520 0 1 {name=p63 sig_type=std_logic lab=upn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 320 -520 0 0 {name=xobup
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 280 -520 0 0 {name=p64 sig_type=std_logic lab=upn}
C {lab_pin.sym} 360 -520 0 1 {name=p65 sig_type=std_logic lab=UPB}
T {inv_2 drives the pump switch} 260 -475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Mtndn
w=0.42u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=p66 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} -20 -400 0 0 {name=p67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=p68 sig_type=std_logic lab=dntg}
C {lab_pin.sym} 20 -400 0 1 {name=p69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=Mtpdn
w=1.12u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=p70 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} 80 -400 0 0 {name=p71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -370 0 1 {name=p72 sig_type=std_logic lab=dntg}
C {lab_pin.sym} 120 -400 0 1 {name=p73 sig_type=std_logic lab=VDD}
T {W 0.42u/1.12u: pass gate delay equals the inv_1} -40 -355 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 320 -400 0 0 {name=xodn
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 280 -400 0 0 {name=p74 sig_type=std_logic lab=dntg}
C {lab_pin.sym} 360 -400 0 1 {name=p75 sig_type=std_logic lab=DN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 180 -300 0 0 {name=xidn
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 140 -300 0 0 {name=p76 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} 220 -300 0 1 {name=p77 sig_type=std_logic lab=dnn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 320 -300 0 0 {name=xobdn
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 280 -300 0 0 {name=p78 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 360 -300 0 1 {name=p79 sig_type=std_logic lab=DNB}
T {inv_2 drives the pump switch} 260 -255 0 0 0.2 0.2 {}
T {band flags} -560 -100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -750 -20 0 0 {name=xrefd
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -790 -20 0 0 {name=p80 sig_type=std_logic lab=REF}
C {lab_pin.sym} -710 -20 0 1 {name=p81 sig_type=std_logic lab=refd}
T {buf_1 on the flag clock offsets the flop setup time} -800 25 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -450 -20 0 0 {name=xlong
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -540 -40 0 0 {name=p82 sig_type=std_logic lab=refd}
C {lab_pin.sym} -540 -20 0 0 {name=p83 sig_type=std_logic lab=PH7}
C {lab_pin.sym} -540 0 0 0 {name=p84 sig_type=std_logic lab=hi}
C {lab_pin.sym} -360 -40 0 1 {name=p85 sig_type=std_logic lab=ph7s}
C {lab_pin.sym} -360 -20 0 1 {name=p86 sig_type=std_logic lab=LONG}
T {LONG: PH7 still low at REF} -510 25 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -850 140 0 0 {name=xt9a
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -890 140 0 0 {name=p87 sig_type=std_logic lab=TAP9}
C {lab_pin.sym} -810 140 0 1 {name=p88 sig_type=std_logic lab=tap9n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -750 140 0 0 {name=xt9b
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -790 140 0 0 {name=p89 sig_type=std_logic lab=tap9n}
C {lab_pin.sym} -710 140 0 1 {name=p90 sig_type=std_logic lab=tap9p}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -650 140 0 0 {name=xt9d
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -690 140 0 0 {name=p91 sig_type=std_logic lab=tap9p}
C {lab_pin.sym} -610 140 0 1 {name=p92 sig_type=std_logic lab=tap9e}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -650 250 0 0 {name=xt9e
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -690 250 0 0 {name=p201 sig_type=std_logic lab=tap9e}
C {lab_pin.sym} -610 250 0 1 {name=p202 sig_type=std_logic lab=tap9d}
T {the flop holds its state near setup, so both edges of its threshold must fit} -900 290 0 0 0.2 0.2 {}
T {inv_1 pair sharpens the starved tap 9 edge and stands in for the PH0 buffer,} -900 185 0 0 0.2 0.2 {}
T {dlygate4sd1 and buf_1 centre the SHORT threshold between 0.84 T and 0.91 T} -900 205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -450 140 0 0 {name=xshort
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} -540 120 0 0 {name=p93 sig_type=std_logic lab=refd}
C {lab_pin.sym} -540 140 0 0 {name=p94 sig_type=std_logic lab=tap9d}
C {lab_pin.sym} -540 160 0 0 {name=p95 sig_type=std_logic lab=hi}
C {lab_pin.sym} -360 120 0 1 {name=p96 sig_type=std_logic lab=SHORT}
C {lab_pin.sym} -360 140 0 1 {name=p97 sig_type=std_logic lab=shortn}
T {SHORT: tap 9 already high at REF} -510 185 0 0 0.2 0.2 {}
T {wire loads} 500 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 560 -900 0 0 {name=Cwref
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 560 -930 0 0 {name=p98 sig_type=std_logic lab=REF}
C {lab_pin.sym} 560 -870 0 0 {name=p99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 620 -900 0 0 {name=Cwfb
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=p100 sig_type=std_logic lab=FB}
C {lab_pin.sym} 620 -870 0 0 {name=p101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 -900 0 0 {name=Cwup
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 680 -930 0 0 {name=p102 sig_type=std_logic lab=UP}
C {lab_pin.sym} 680 -870 0 0 {name=p103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 740 -900 0 0 {name=Cwupb
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 740 -930 0 0 {name=p104 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 740 -870 0 0 {name=p105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -900 0 0 {name=Cwdn
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 800 -930 0 0 {name=p106 sig_type=std_logic lab=DN}
C {lab_pin.sym} 800 -870 0 0 {name=p107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 -900 0 0 {name=Cwdnb
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 860 -930 0 0 {name=p108 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 860 -870 0 0 {name=p109 sig_type=std_logic lab=VSS}
T {equal wire loads on REF and FB, and on the four pump lines} 500 -840 0 0 0.2 0.2 {}
T {start control release} 500 -760 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlhrq_1.sym} 620 -680 0 0 {name=xens
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 530 -700 0 0 {name=p110 sig_type=std_logic lab=FB}
C {lab_pin.sym} 530 -680 0 0 {name=p111 sig_type=std_logic lab=EN}
C {lab_pin.sym} 530 -660 0 0 {name=p112 sig_type=std_logic lab=EN}
C {lab_pin.sym} 710 -700 0 1 {name=p113 sig_type=std_logic lab=ens}
T {EN passes only while FB is high, so ARM and the FB flop} 500 -630 0 0 0.18 0.18 {}
T {leave reset after an FB rising edge and never in front of one} 500 -610 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 820 -560 0 0 {name=xrarm
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 760 -580 0 0 {name=p114 sig_type=std_logic lab=hi}
C {lab_pin.sym} 760 -540 0 0 {name=p115 sig_type=std_logic lab=ens}
C {lab_pin.sym} 880 -560 0 1 {name=p116 sig_type=std_logic lab=rarm}
T {same gate and pin as xrdn, so ARM and the FB flop are released together} 500 -510 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_dlhrq_1.sym} 620 -420 0 0 {name=xdens
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 530 -440 0 0 {name=p117 sig_type=std_logic lab=REF}
C {lab_pin.sym} 530 -420 0 0 {name=p118 sig_type=std_logic lab=hi}
C {lab_pin.sym} 530 -400 0 0 {name=p119 sig_type=std_logic lab=hi}
C {lab_pin.sym} 710 -440 0 1 {name=p120 sig_type=std_logic lab=densq}
T {dummy latch gate on REF} 500 -370 0 0 0.2 0.2 {}
