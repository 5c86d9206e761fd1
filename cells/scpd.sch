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
T {start control} -560 -1000 0 0 0.3 0.3 {}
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
T {REF and FB each see one detector half, one flop clock, one latch gate and one buf_1} -800 -170 0 0 0.2 0.2 {}
T {complementary outputs} -50 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -620 0 0 {name=Mtnup
w=0.40u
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
w=1.04u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 -650 0 1 {name=p56 sig_type=std_logic lab=upqn}
C {lab_pin.sym} 80 -620 0 0 {name=p57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -590 0 1 {name=p58 sig_type=std_logic lab=uptg}
C {lab_pin.sym} 120 -620 0 1 {name=p59 sig_type=std_logic lab=VDD}
T {W 0.40u/1.04u: pass gate delay equals the inv_1} -40 -575 0 0 0.2 0.2 {}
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
w=0.40u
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
w=1.04u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=p70 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} 80 -400 0 0 {name=p71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -370 0 1 {name=p72 sig_type=std_logic lab=dntg}
C {lab_pin.sym} 120 -400 0 1 {name=p73 sig_type=std_logic lab=VDD}
T {W 0.40u/1.04u: pass gate delay equals the inv_1} -40 -355 0 0 0.2 0.2 {}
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
T {EN passes only while FB is high, so ARM and the DN half} 500 -630 0 0 0.18 0.18 {}
T {leave reset after an FB rising edge and never in front of one} 500 -610 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 820 -560 0 0 {name=xrarm
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 760 -580 0 0 {name=p114 sig_type=std_logic lab=hi}
C {lab_pin.sym} 760 -540 0 0 {name=p115 sig_type=std_logic lab=ens}
C {lab_pin.sym} 880 -560 0 1 {name=p116 sig_type=std_logic lab=rarm}
T {ARM leaves reset with ENS, while FB is high, as the DN half does} 500 -510 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_dlhrq_1.sym} 620 -420 0 0 {name=xdens
VDD=VDD
VSS=VSS
prefix=sg13g2_}
C {lab_pin.sym} 530 -440 0 0 {name=p117 sig_type=std_logic lab=REF}
C {lab_pin.sym} 530 -420 0 0 {name=p118 sig_type=std_logic lab=hi}
C {lab_pin.sym} 530 -400 0 0 {name=p119 sig_type=std_logic lab=hi}
C {lab_pin.sym} 710 -440 0 1 {name=p120 sig_type=std_logic lab=densq}
T {dummy latch gate on REF} 500 -370 0 0 0.2 0.2 {}
T {detector halves} 1100 -1000 0 0 0.3 0.3 {}
T {UP half, clocked by REF} 1100 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -920 0 0 {name=Mupfeed
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1160 -950 0 1 {name=p201 sig_type=std_logic lab=upfeed}
C {lab_pin.sym} 1120 -920 0 0 {name=p202 sig_type=std_logic lab=upreset}
C {lab_pin.sym} 1160 -890 0 1 {name=p203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -920 0 1 {name=p204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -830 0 0 {name=Mupcharge
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1160 -860 0 1 {name=p205 sig_type=std_logic lab=upcharge}
C {lab_pin.sym} 1120 -830 0 0 {name=p206 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1160 -800 0 1 {name=p207 sig_type=std_logic lab=upfeed}
C {lab_pin.sym} 1160 -830 0 1 {name=p208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -740 0 0 {name=Mupclear
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1160 -770 0 1 {name=p209 sig_type=std_logic lab=upcharge}
C {lab_pin.sym} 1120 -740 0 0 {name=p210 sig_type=std_logic lab=upreset}
C {lab_pin.sym} 1160 -710 0 1 {name=p211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -740 0 1 {name=p212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -920 0 0 {name=Mupraise
w=2.0u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1360 -950 0 1 {name=p213 sig_type=std_logic lab=upqn}
C {lab_pin.sym} 1320 -920 0 0 {name=p214 sig_type=std_logic lab=upcharge}
C {lab_pin.sym} 1360 -890 0 1 {name=p215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -920 0 1 {name=p216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -830 0 0 {name=Mupclock
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1360 -860 0 1 {name=p217 sig_type=std_logic lab=upqn}
C {lab_pin.sym} 1320 -830 0 0 {name=p218 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1360 -800 0 1 {name=p219 sig_type=std_logic lab=upstack}
C {lab_pin.sym} 1360 -830 0 1 {name=p220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -740 0 0 {name=Mupeval
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1360 -770 0 1 {name=p221 sig_type=std_logic lab=upstack}
C {lab_pin.sym} 1320 -740 0 0 {name=p222 sig_type=std_logic lab=upcharge}
C {lab_pin.sym} 1360 -710 0 1 {name=p223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -740 0 1 {name=p224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -920 0 0 {name=Mupkeepp
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1560 -950 0 1 {name=p225 sig_type=std_logic lab=upqn}
C {lab_pin.sym} 1520 -920 0 0 {name=p226 sig_type=std_logic lab=upn}
C {lab_pin.sym} 1560 -890 0 1 {name=p227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 -920 0 1 {name=p228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -830 0 0 {name=Mupkeepn
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1560 -860 0 1 {name=p229 sig_type=std_logic lab=upqn}
C {lab_pin.sym} 1520 -830 0 0 {name=p230 sig_type=std_logic lab=upn}
C {lab_pin.sym} 1560 -800 0 1 {name=p231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 -830 0 1 {name=p232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -920 0 0 {name=Mupkeepdp
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1720 -950 0 1 {name=p233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -920 0 0 {name=p234 sig_type=std_logic lab=uptg}
C {lab_pin.sym} 1720 -890 0 1 {name=p235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -920 0 1 {name=p236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -830 0 0 {name=Mupkeepdn
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1720 -860 0 1 {name=p237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -830 0 0 {name=p238 sig_type=std_logic lab=uptg}
C {lab_pin.sym} 1720 -800 0 1 {name=p239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -830 0 1 {name=p240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -920 0 0 {name=Mupsetp
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1880 -950 0 1 {name=p241 sig_type=std_logic lab=upset}
C {lab_pin.sym} 1840 -920 0 0 {name=p242 sig_type=std_logic lab=upqn}
C {lab_pin.sym} 1880 -890 0 1 {name=p243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -920 0 1 {name=p244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -830 0 0 {name=Mupsetn
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1880 -860 0 1 {name=p245 sig_type=std_logic lab=upset}
C {lab_pin.sym} 1840 -830 0 0 {name=p246 sig_type=std_logic lab=upqn}
C {lab_pin.sym} 1880 -800 0 1 {name=p247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -830 0 1 {name=p248 sig_type=std_logic lab=VSS}
T {DN half, clocked by FB} 1100 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -620 0 0 {name=Mdnfeed
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1160 -650 0 1 {name=p249 sig_type=std_logic lab=dnfeed}
C {lab_pin.sym} 1120 -620 0 0 {name=p250 sig_type=std_logic lab=dnreset}
C {lab_pin.sym} 1160 -590 0 1 {name=p251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -620 0 1 {name=p252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -530 0 0 {name=Mdncharge
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1160 -560 0 1 {name=p253 sig_type=std_logic lab=dncharge}
C {lab_pin.sym} 1120 -530 0 0 {name=p254 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1160 -500 0 1 {name=p255 sig_type=std_logic lab=dnfeed}
C {lab_pin.sym} 1160 -530 0 1 {name=p256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -440 0 0 {name=Mdnclear
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1160 -470 0 1 {name=p257 sig_type=std_logic lab=dncharge}
C {lab_pin.sym} 1120 -440 0 0 {name=p258 sig_type=std_logic lab=dnreset}
C {lab_pin.sym} 1160 -410 0 1 {name=p259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -440 0 1 {name=p260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -620 0 0 {name=Mdnraise
w=2.0u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1360 -650 0 1 {name=p261 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} 1320 -620 0 0 {name=p262 sig_type=std_logic lab=dncharge}
C {lab_pin.sym} 1360 -590 0 1 {name=p263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -620 0 1 {name=p264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -530 0 0 {name=Mdnclock
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1360 -560 0 1 {name=p265 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} 1320 -530 0 0 {name=p266 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1360 -500 0 1 {name=p267 sig_type=std_logic lab=dnstack}
C {lab_pin.sym} 1360 -530 0 1 {name=p268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -440 0 0 {name=Mdneval
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1360 -470 0 1 {name=p269 sig_type=std_logic lab=dnstack}
C {lab_pin.sym} 1320 -440 0 0 {name=p270 sig_type=std_logic lab=dncharge}
C {lab_pin.sym} 1360 -410 0 1 {name=p271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -440 0 1 {name=p272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -620 0 0 {name=Mdnkeepp
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1560 -650 0 1 {name=p273 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} 1520 -620 0 0 {name=p274 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1560 -590 0 1 {name=p275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 -620 0 1 {name=p276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -530 0 0 {name=Mdnkeepn
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1560 -560 0 1 {name=p277 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} 1520 -530 0 0 {name=p278 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1560 -500 0 1 {name=p279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 -530 0 1 {name=p280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -620 0 0 {name=Mdnkeepdp
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1720 -650 0 1 {name=p281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -620 0 0 {name=p282 sig_type=std_logic lab=dntg}
C {lab_pin.sym} 1720 -590 0 1 {name=p283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -620 0 1 {name=p284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -530 0 0 {name=Mdnkeepdn
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1720 -560 0 1 {name=p285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -530 0 0 {name=p286 sig_type=std_logic lab=dntg}
C {lab_pin.sym} 1720 -500 0 1 {name=p287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -530 0 1 {name=p288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -620 0 0 {name=Mdnsetp
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1880 -650 0 1 {name=p289 sig_type=std_logic lab=dnset}
C {lab_pin.sym} 1840 -620 0 0 {name=p290 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} 1880 -590 0 1 {name=p291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -620 0 1 {name=p292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -530 0 0 {name=Mdnsetn
w=0.6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1880 -560 0 1 {name=p293 sig_type=std_logic lab=dnset}
C {lab_pin.sym} 1840 -530 0 0 {name=p294 sig_type=std_logic lab=dnqn}
C {lab_pin.sym} 1880 -500 0 1 {name=p295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -530 0 1 {name=p296 sig_type=std_logic lab=VSS}
T {precharge while the clock is low, set on its rising edge, reset clears the precharge} 1100 -350 0 0 0.2 0.2 {}
T {Weak keepers hold upqn and dnqn while the clock is low, and dummy gates on uptg and dntg} 1100 -330 0 0 0.2 0.2 {}
T {match them, so UP and UPB still cross within a few ps.} 1100 -310 0 0 0.2 0.2 {}
T {The reset gates see the halves through their own inverters. Driven from upqn and dnqn} 1100 -290 0 0 0.2 0.2 {}
T {directly, their kick on those nodes made UP - DN grow 1.6 ps per ps of skew near zero.} 1100 -270 0 0 0.2 0.2 {}
T {reset path} 1100 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -120 0 0 {name=Mbothp1
w=1.0u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1160 -150 0 1 {name=p297 sig_type=std_logic lab=both}
C {lab_pin.sym} 1120 -120 0 0 {name=p298 sig_type=std_logic lab=upset}
C {lab_pin.sym} 1160 -90 0 1 {name=p299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -120 0 1 {name=p300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 0 {name=Mbothp2
w=1.0u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 1 {name=p301 sig_type=std_logic lab=both}
C {lab_pin.sym} 1280 -120 0 0 {name=p302 sig_type=std_logic lab=dnset}
C {lab_pin.sym} 1320 -90 0 1 {name=p303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -120 0 1 {name=p304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -30 0 0 {name=Mbothn1
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1160 -60 0 1 {name=p305 sig_type=std_logic lab=both}
C {lab_pin.sym} 1120 -30 0 0 {name=p306 sig_type=std_logic lab=upset}
C {lab_pin.sym} 1160 0 0 1 {name=p307 sig_type=std_logic lab=both1}
C {lab_pin.sym} 1160 -30 0 1 {name=p308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 60 0 0 {name=Mbothn2
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1160 30 0 1 {name=p309 sig_type=std_logic lab=both1}
C {lab_pin.sym} 1120 60 0 0 {name=p310 sig_type=std_logic lab=dnset}
C {lab_pin.sym} 1160 90 0 1 {name=p311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 60 0 1 {name=p312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -30 0 0 {name=Mbothn3
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -60 0 1 {name=p313 sig_type=std_logic lab=both}
C {lab_pin.sym} 1280 -30 0 0 {name=p314 sig_type=std_logic lab=dnset}
C {lab_pin.sym} 1320 0 0 1 {name=p315 sig_type=std_logic lab=both2}
C {lab_pin.sym} 1320 -30 0 1 {name=p316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=Mbothn4
w=0.8u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=p317 sig_type=std_logic lab=both2}
C {lab_pin.sym} 1280 60 0 0 {name=p318 sig_type=std_logic lab=upset}
C {lab_pin.sym} 1320 90 0 1 {name=p319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 60 0 1 {name=p320 sig_type=std_logic lab=VSS}
T {both is low while both halves are set, and the two stacks} 1100 100 0 0 0.2 0.2 {}
T {swap their inputs so that neither half resets first} 1100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -120 0 0 {name=Mrupp1
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1560 -150 0 1 {name=p321 sig_type=std_logic lab=upreset}
C {lab_pin.sym} 1520 -120 0 0 {name=p322 sig_type=std_logic lab=both}
C {lab_pin.sym} 1560 -90 0 1 {name=p323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 -120 0 1 {name=p324 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -120 0 0 {name=Mrupp2
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1720 -150 0 1 {name=p325 sig_type=std_logic lab=upreset}
C {lab_pin.sym} 1680 -120 0 0 {name=p326 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1720 -90 0 1 {name=p327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -120 0 1 {name=p328 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -30 0 0 {name=Mrupn1
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1560 -60 0 1 {name=p329 sig_type=std_logic lab=upreset}
C {lab_pin.sym} 1520 -30 0 0 {name=p330 sig_type=std_logic lab=both}
C {lab_pin.sym} 1560 0 0 1 {name=p331 sig_type=std_logic lab=rupstack}
C {lab_pin.sym} 1560 -30 0 1 {name=p332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 60 0 0 {name=Mrupn2
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1560 30 0 1 {name=p333 sig_type=std_logic lab=rupstack}
C {lab_pin.sym} 1520 60 0 0 {name=p334 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1560 90 0 1 {name=p335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 60 0 1 {name=p336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -120 0 0 {name=Mrdnp1
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1900 -150 0 1 {name=p337 sig_type=std_logic lab=dnreset}
C {lab_pin.sym} 1860 -120 0 0 {name=p338 sig_type=std_logic lab=both}
C {lab_pin.sym} 1900 -90 0 1 {name=p339 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -120 0 1 {name=p340 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -120 0 0 {name=Mrdnp2
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2060 -150 0 1 {name=p341 sig_type=std_logic lab=dnreset}
C {lab_pin.sym} 2020 -120 0 0 {name=p342 sig_type=std_logic lab=ens}
C {lab_pin.sym} 2060 -90 0 1 {name=p343 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2060 -120 0 1 {name=p344 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -30 0 0 {name=Mrdnn1
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 -60 0 1 {name=p345 sig_type=std_logic lab=dnreset}
C {lab_pin.sym} 1860 -30 0 0 {name=p346 sig_type=std_logic lab=both}
C {lab_pin.sym} 1900 0 0 1 {name=p347 sig_type=std_logic lab=rdnstack}
C {lab_pin.sym} 1900 -30 0 1 {name=p348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 60 0 0 {name=Mrdnn2
w=1.2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=p349 sig_type=std_logic lab=rdnstack}
C {lab_pin.sym} 1860 60 0 0 {name=p350 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1900 90 0 1 {name=p351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 60 0 1 {name=p352 sig_type=std_logic lab=VSS}
T {upreset also holds the UP half until ARM, dnreset the DN half until ENS} 1500 100 0 0 0.2 0.2 {}
T {no added delay: the gates alone give a 0.14 to 0.27 ns overlap} 1500 120 0 0 0.2 0.2 {}
T {sizes, the DN half the same:} 2020 -960 0 0 0.2 0.2 {}
T {precharge PMOS 1.2u: the precharge after the reset ends the blind time} 2020 -940 0 0 0.2 0.2 {}
T {reset NMOS 0.8u: clears the precharge node early in the overlap} 2020 -920 0 0 0.2 0.2 {}
T {pull-up 2.0u: clears UP, its edge is in the blind time twice} 2020 -900 0 0 0.2 0.2 {}
T {clock and precharge NMOS 1.2u: set from the slow pbuf edge} 2020 -880 0 0 0.2 0.2 {}
T {keeper 0.15u/0.5u: holds upqn, a small fraction of the stack} 2020 -860 0 0 0.2 0.2 {}
T {reset inverter 1.2u/0.6u: light load, fast both ways} 2020 -840 0 0 0.2 0.2 {}
T {NAND 1.0u PMOS, 0.8u stacks and reset gates 1.2u: each reset edge is in the blind time} 1100 160 0 0 0.2 0.2 {}
