* Hundel: the analog IP with band, enable, precharge and window select brought out for the logic
.subckt hundel CKIN RSTB B0 B1 EN PRE ACQ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 LONG SHORT VLO VHI CK4 VDD VSS

* clock entry and divider
xckin CKIN inp inn ck VDD VSS ckin
xdiv ck RSTB CK4 VDD VSS div4

* delay line and phase buffers
xline inp inn vbn vbp B0 B1 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 VDD VSS dline
xbuf0 t0 PH0 VDD VSS pbuf
xbuf1 t1 PH1 VDD VSS pbuf
xbuf2 t2 PH2 VDD VSS pbuf
xbuf3 t3 PH3 VDD VSS pbuf
xbuf4 t4 PH4 VDD VSS pbuf
xbuf5 t5 PH5 VDD VSS pbuf
xbuf6 t6 PH6 VDD VSS pbuf
xbuf7 t7 PH7 VDD VSS pbuf
xbuf8 t8 fb VDD VSS pbuf
xbuf9 t9 tap9 VDD VSS pbuf

* dummy lane loads, 200 fF of MIM, so FB matches PH0 and tap 9 matches the taps
xcfb fb VSS cap_cmim w=11.5u l=11.5u m=1
xctap9 tap9 VSS cap_cmim w=11.5u l=11.5u m=1

* detector, pump, filter, bias and window
* TAP9 takes the unbuffered tap 9: scpd's inverter pair stands in for the phase buffer
xpd PH0 fb PH7 t9 EN up upb dn dnb LONG SHORT VDD VSS scpd
xcp up upb dn dnb B0 B1 ib vcp VDD VSS cp
xlf vcp vctrl PRE B0 B1 VDD VSS lf
xbias vctrl vbn vbp ib VDD VSS rbias
xwin vctrl CK4 ACQ VLO VHI VDD VSS vwin

* wire loads on the long control nets
xwvctrl vctrl VSS cparasitic C=15f
xwvbn vbn VSS cparasitic C=30f
xwvbp vbp VSS cparasitic C=30f
xwib ib VSS cparasitic C=10f
.ends hundel
